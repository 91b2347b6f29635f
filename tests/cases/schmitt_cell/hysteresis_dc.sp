iv_schmitt_1 thresholds from DC sweeps, the second method for the hysteresis bench
* Without ngbehavior=hsa each sweep point starts from the last one, so the output follows its branch.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 0
xdut a vgnd vgnd vpwr vpwr y iv_schmitt_1
.control
dc vin 0 1.6 0.0004
meas dc rising find v(a) when v(y)=0.8 fall=1
dc vin 1.6 0 -0.0004
meas dc falling find v(a) when v(y)=0.8 rise=1
.endc
.end
