iv_inv_1 output levels with its supply and input sagged together
* One inverter has its input tied high and one low, both from the sagging
* supply, as when the cell drives a flip-flop clock through a brown-out.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xhigh vpwr vgnd vgnd vpwr vpwr ylow iv_inv_1
xlow vgnd vgnd vgnd vpwr vpwr yhigh iv_inv_1
.control
op
let low_share = v(ylow) / v(vpwr)
let high_share = v(yhigh) / v(vpwr)
print low_share high_share
.endc
.end
