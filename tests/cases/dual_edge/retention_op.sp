iv_dedfxtp_1 held latch at a steady supply
* The copy of the retention bench that stores 1 with CLK high, at a steady supply and started from the
* stored state, so that the loop's own operating point is found.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xi1h vgnd vgnd vgnd vpwr vpwr c1h iv_inv_1
x1h c1h vgnd vgnd vgnd vpwr vpwr q1h iv_dedfxtp_1
.nodeset v(x1h.m_n)={vdd} v(x1h.y_n)=0 v(x1h.xn_n)=0 v(x1h.xp_n)=0 v(x1h.z)=0 v(q1h)={vdd} v(x1h.m_p)=0 v(x1h.y_p)={vdd}
.control
set num_threads=1
op
let held_m = v(x1h.m_n)
let held_y = v(x1h.y_n)
let held_q = v(q1h)
print held_m held_y held_q
.endc
.end
