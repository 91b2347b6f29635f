dual-edge candidate setup time at one edge, by bisection
* The edge under test is at 10 ns (CLK 50% at 10.05 ns); an opposite edge at 2 ns loads old. D moves
* from old to new with its 50% point off before the test edge. A capture counts when Q ends at new
* and its clock-to-Q is at most 1.1 times that with a 4 ns setup.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
.param off=1n
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 {start*vdd} 2n {start*vdd} 2.1n {(1-start)*vdd} 10n {(1-start)*vdd} 10.1n {start*vdd})
vd d 0 pwl(0 {old*vdd} {10n-off} {old*vdd} {10.1n-off} {(1-old)*vdd})
xdut clk d vgnd vgnd vpwr vpwr q iv_dedfxtp_1
cq q 0 2f
.control
set num_threads=1
let good = 4n
let bad = -0.6n
let limit = 0
let step = 0
while step < 12
  if step = 0
    let trial = good
  else
    if step = 1
      let trial = bad
    else
      let trial = (good + bad) / 2
    end
  end
  alterparam off = $&trial
  reset
  tran 2p 14n
  let half = v(vpwr)[0] / 2
  let final = v(q)[length(v(q)) - 1]
  let pass = 0
  if abs(final - v(d)[length(v(d)) - 1]) < half
    meas tran cq when v(q)=$&half td=10n cross=1
    if step = 0
      let limit = 1.1 * (cq - 10.05n)
    end
    if cq - 10.05n <= limit
      let pass = 1
    end
  end
  if step = 0 and pass = 0
    echo reference capture failed
    quit 1
  end
  if step = 1 and pass = 1
    let good = bad
    let step = 12
  end
  if step > 1
    if pass = 1
      let good = trial
    else
      let bad = trial
    end
  end
  let step = step + 1
end
let setup_ps = good * 1e12
print setup_ps
.endc
.end
