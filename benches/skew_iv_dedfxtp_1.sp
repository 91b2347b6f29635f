iv_dedfxtp_1 clock-to-Q after rising and falling CLK edges
* CLK has 100 ps edges, 0% to 100%, every 5 ns and D moves 2.5 ns before the edge that takes it.
* The first two edges only load 0. Then Q rises at a rising edge (15 ns), falls at a falling
* edge (20 ns), holds at 25 ns, rises at a falling edge (30 ns) and falls at a rising edge
* (35 ns). Each delay is read from the 50% points after its own edge.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 12.45n 0 12.55n {vdd} 17.45n {vdd} 17.55n 0 27.45n 0 27.55n {vdd} 32.45n {vdd} 32.55n 0)
xdut clk d vgnd vgnd vpwr vpwr q iv_dedfxtp_1
cq q 0 {cload}
.control
set num_threads=1
tran 2p 40n
let half = v(vpwr)[0] / 2
meas tran rr trig v(clk) val=$&half td=14n rise=1 targ v(q) val=$&half td=14n rise=1
meas tran ff trig v(clk) val=$&half td=19n fall=1 targ v(q) val=$&half td=19n fall=1
meas tran fr trig v(clk) val=$&half td=29n fall=1 targ v(q) val=$&half td=29n rise=1
meas tran rf trig v(clk) val=$&half td=34n rise=1 targ v(q) val=$&half td=34n fall=1
let rise_rise_ps = rr * 1e12
let fall_fall_ps = ff * 1e12
let fall_rise_ps = fr * 1e12
let rise_fall_ps = rf * 1e12
print rise_rise_ps fall_rise_ps rise_fall_ps fall_fall_ps
.endc
.end
