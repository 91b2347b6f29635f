iv_schmitt_1 hysteresis from a slow input triangle
* The input is the supply times a unit triangle, so one deck serves every supply. At 0.3 V the
* cell switches in about a millisecond, so each ramp takes 20 s; a 0.2 s ramp read the tt width
* 4% wide. A DC sweep is not used because, under ngbehavior=hsa, some of its points restart
* from gmin stepping and land on the other branch of the loop. Gear integration, because the
* trapezoidal rule rang at the 5 ms step on one extraction at ss and put a false crossing of the
* output at 1.23 V of input on the rising ramp.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10 method=gear
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vsweep sweep 0 pwl(0 0 20 1 40 0)
ein a 0 sweep 0 {vdd}
eshare share 0 y 0 {1/vdd}
xdut a vgnd vgnd vpwr vpwr y iv_schmitt_1
.control
tran 5m 40 0 5m
meas tran up_v find v(a) when v(share)=0.5 fall=1
meas tran down_v find v(a) when v(share)=0.5 rise=1
let width_v = up_v - down_v
print width_v
.endc
.end
