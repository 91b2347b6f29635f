iv_dedfxtp_1 stored value at a steady sagged supply
* Four copies share one supply and take their values by clocking at the corner supply: CLK rises at
* 10 us, falls again at 20 us in the copies that hold with CLK low, and D moves to the other value at
* 30 us. D is the supply times a 0/1 pattern, and CLK comes from iv_inv_1 on the same supply. From
* t0 the supply steps down by vstep each period and holds each level until the next step.
* Each level is held for about a second with steps of up to a tenth of it, so every step of the
* transient solves a DC operating point that starts from the one before, and a state that stops
* being a DC solution is lost at that level. ngspice sets its least step to 1e-11 of the largest
* and drops breakpoints closer than 5e-5 of it, so the clocking is spread over tens of
* microseconds and minbreak is set to keep its 100 ps edges.
* The holding latch's storage nodes and Q of each copy are printed halfway through each level's
* hold and at its end. python3 -m ivdex.bench_figures retention_dc reads them and prints lowest_v,
* counting a level only where every node is on its own side of half the supply at both times and
* has settled between them, so that a state kept on charge does not count.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10 method=gear minbreak=1p
.param vstep=0.01 vfloor=0.02 t0=100u period=1 ramp=10m
.csparam vdd_c={vdd}
.csparam vstep_c={vstep}
.csparam vfloor_c={vfloor}
.csparam t0_c={t0}
.csparam period_c={period}
.csparam ramp_c={ramp}

* STAIRCASE
* lin counts periods and saw takes the count back to a whole number except during each ramp.
vlin lin 0 pwl(0 0 {t0} 0 {t0+400*period} 400)
vsaw saw 0 pwl(0 0 {period-ramp} {ramp/period-1} {period} 0) r=0 td={t0}
bvpwr vpwr 0 v=max({vdd}-{vstep}*(v(lin)+v(saw)), {vfloor})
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
let levels = floor((vdd_c - vfloor_c) / vstep_c + 0.5) + 1
let tstop = t0_c + levels * period_c
let tmax = period_c / 10
tran 1u $&tstop 0 $&tmax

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
let k = 0
while k < levels
  foreach share 0.5 1
    let t = t0_c + k * period_c + (period_c - ramp_c) * $share
    * the last time point before t, which the hold has settled
    let i = mean(time le t) * points - 1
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
    echo "retention_dc $share $&s $&n1 $&n2 $&n3 $&n4 $&n5 $&n6 $&n7 $&n8 $&n9 $&n10 $&n11 $&n12"
  end
  let k = k + 1
end
.endc
.end
