iv_dedfxtp_1 held latch through one sag level
* The retention bench's supply and its copy that stores 1 with CLK high, at one level, with the held
* latch's nodes read at the end of the 10 us hold.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10

vpwr vpwr 0 pwl(0 {vdd} 30n {vdd} 1.03u {vsag} 11.03u {vsag} 12.03u {vdd})
vgnd vgnd 0 0

vrise rise 0 pwl(0 0 9.95n 0 10.05n 1)
vfall fall 0 pwl(0 1 9.95n 1 10.05n 0)
vdown down 0 pwl(0 1 14.95n 1 15.05n 0)
vup up 0 pwl(0 0 14.95n 0 15.05n 1)

* STORE 1, CLK HIGH
bd1h d1h 0 v=v(vpwr)*v(down)
bc1h a1h 0 v=v(vpwr)*v(fall)
xi1h a1h vgnd vgnd vpwr vpwr c1h iv_inv_1
x1h c1h d1h vgnd vgnd vpwr vpwr q1h iv_dedfxtp_1

.control
set num_threads=1
tran 5n 12.2u
meas tran held_m find v(x1h.m_n) at=11u
meas tran held_y find v(x1h.y_n) at=11u
meas tran held_q find v(q1h) at=11u
.endc
.end
