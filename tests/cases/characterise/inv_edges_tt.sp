iv_inv_1 delay, slew, supply charge and input charge at one tt grid point, by ngspice's own measures
* Slew 0.15 ns from 20% to 80% of 1.8 V (a 0.25 ns ramp), load 6 fF. The input rises at 0.1 ns and falls at 3 ns.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 1.8
va a 0 pwl(0 0 0.1n 0 0.35n 1.8 3n 1.8 3.25n 0)
xdut a 0 0 vpwr vpwr y iv_inv_1
cy y 0 6f
.control
tran 0.1p 6n 0 0.1p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
meas tran fall_charge integ i(vpwr) from=0.1n to=3n
meas tran rise_charge integ i(vpwr) from=3n to=6n
meas tran input_rise_charge integ i(va) from=0.1n to=3n
meas tran input_fall_charge integ i(va) from=3n to=6n
.endc
.end
