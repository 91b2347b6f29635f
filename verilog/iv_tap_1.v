// Well and substrate taps; no logic.
`timescale 1ns / 1ps
`celldefine
module iv_tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine
