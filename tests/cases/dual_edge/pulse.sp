dual-edge candidate least CLK pulse, by bisection
* CLK starts at start and holds there to 2 ns with D at old, then takes the other level to 6 ns
* while D moves to new at 3 ns, and then makes a pulse of width w (50% to 50%) back at start. The
* latch that is open during the pulse held old, so Q ends at new only if the pulse wrote it.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
.param w=1n
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pwl(0 {start*vdd} 2n {start*vdd} 2.1n {(1-start)*vdd} 6n {(1-start)*vdd} 6.1n {start*vdd} {6n+w} {start*vdd} {6.1n+w} {(1-start)*vdd})
vd d 0 pwl(0 {old*vdd} 3n {old*vdd} 3.1n {(1-old)*vdd})
xdut clk d vgnd vgnd vpwr vpwr q iv_dedfxtp_1
cq q 0 2f
.control
set num_threads=1
let good = 1n
let bad = 0.1n
let step = 0
while step < 10
  if step = 0
    let trial = good
  else
    if step = 1
      let trial = bad
    else
      let trial = (good + bad) / 2
    end
  end
  alterparam w = $&trial
  reset
  tran 2p 12n
  let half = v(vpwr)[0] / 2
  let final = v(q)[length(v(q)) - 1]
  let pass = 0
  if abs(final - v(d)[length(v(d)) - 1]) < half
    let pass = 1
  end
  if step = 0 and pass = 0
    echo reference pulse failed
    quit 1
  end
  if step = 1 and pass = 1
    let good = bad
    let step = 10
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
let pulse_ps = good * 1e12
print pulse_ps
.endc
.end
