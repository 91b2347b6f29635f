* The well and substrate are tied to VPWR and VGND inside the cell, as in the kit's tapvpwrvgnd_1.
.SUBCKT iv_tap_1 VGND VPWR
.ENDS
