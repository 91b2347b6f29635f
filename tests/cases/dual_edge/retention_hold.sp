iv_dedfxtp_1 stored value through a 10 ms hold at one sagged level
* The static retention bench's four copies and clocking, with the supply taken from the corner
* supply to vsag (given by the caller) in 1 ms from 100 us and held there for 10 ms. The held nodes are printed in the
* bench's own format, halfway through the hold and at its end, as one level.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10 method=gear minbreak=1p
vpwr vpwr 0 pwl(0 {vdd} 100u {vdd} 1.1m {vsag} 11.1m {vsag})
vgnd vgnd 0 0

* PATTERNS
vrise rise 0 pwl(0 0 10u 0 10.0001u 1)
vpulse pulse 0 pwl(0 0 10u 0 10.0001u 1 20u 1 20.0001u 0)
vdown down 0 pwl(0 1 30u 1 30.0001u 0)
vup up 0 pwl(0 0 30u 0 30.0001u 1)

* STORE 1, CLK HIGH
bd1h d1h 0 v=v(vpwr)*v(down)
bc1h a1h 0 v=v(vpwr)*(1-v(rise))
xi1h a1h vgnd vgnd vpwr vpwr c1h iv_inv_1
x1h c1h d1h vgnd vgnd vpwr vpwr q1h iv_dedfxtp_1

* STORE 0, CLK HIGH
bd0h d0h 0 v=v(vpwr)*v(up)
bc0h a0h 0 v=v(vpwr)*(1-v(rise))
xi0h a0h vgnd vgnd vpwr vpwr c0h iv_inv_1
x0h c0h d0h vgnd vgnd vpwr vpwr q0h iv_dedfxtp_1

* STORE 1, CLK LOW
bd1l d1l 0 v=v(vpwr)*v(down)
bc1l a1l 0 v=v(vpwr)*(1-v(pulse))
xi1l a1l vgnd vgnd vpwr vpwr c1l iv_inv_1
x1l c1l d1l vgnd vgnd vpwr vpwr q1l iv_dedfxtp_1

* STORE 0, CLK LOW
bd0l d0l 0 v=v(vpwr)*v(up)
bc0l a0l 0 v=v(vpwr)*(1-v(pulse))
xi0l a0l vgnd vgnd vpwr vpwr c0l iv_inv_1
x0l c0l d0l vgnd vgnd vpwr vpwr q0l iv_dedfxtp_1

.control
set num_threads=1
tran 1u 11.1m 0 10u

* PROBES
* m holds the stored value and y its inverse: latch N holds while CLK is high, latch P while it is low.
let m1h = v(x1h.m_n)
let y1h = v(x1h.y_n)
let m0h = v(x0h.m_n)
let y0h = v(x0h.y_n)
let m1l = v(x1l.m_p)
let y1l = v(x1l.y_p)
let m0l = v(x0l.m_p)
let y0l = v(x0l.y_p)

echo "retention_dc_nodes m1h y1h q1h m0h y0h q0h m1l y1l q1l m0l y0l q0l"
let points = length(time)
foreach t 6.1e-3 11.1e-3
  let i = mean(time le $t) * points - 1
  let s = v(vpwr)[i]
  let n1 = m1h[i]
  let n2 = y1h[i]
  let n3 = q1h[i]
  let n4 = m0h[i]
  let n5 = y0h[i]
  let n6 = q0h[i]
  let n7 = m1l[i]
  let n8 = y1l[i]
  let n9 = q1l[i]
  let n10 = m0l[i]
  let n11 = y0l[i]
  let n12 = q0l[i]
  if $t < 1e-2
    echo "retention_dc 0.5 $&s $&n1 $&n2 $&n3 $&n4 $&n5 $&n6 $&n7 $&n8 $&n9 $&n10 $&n11 $&n12"
  else
    echo "retention_dc 1 $&s $&n1 $&n2 $&n3 $&n4 $&n5 $&n6 $&n7 $&n8 $&n9 $&n10 $&n11 $&n12"
  end
end
.endc
.end
