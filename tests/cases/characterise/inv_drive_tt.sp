iv_inv_1 saturation currents for the propagation-time estimate
* The output is held at the rail it leaves, with the input at the rail that turns the driving device fully on.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 1.8
va a 0 1.8
vy y 0 1.8
xdut a 0 0 vpwr vpwr y iv_inv_1
.control
op
let fall_current = -i(vy)
print fall_current
alter va dc = 0
alter vy dc = 0
op
let rise_current = i(vy)
print rise_current
.endc
.end
