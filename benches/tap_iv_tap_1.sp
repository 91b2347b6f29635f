iv_tap_1 current between the rails
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
xtap 0 vpwr iv_tap_1
.control
op
let rail_current_pa = abs(i(vpwr)) * 1e12
print rail_current_pa
.endc
.end
