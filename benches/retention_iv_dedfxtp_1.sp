iv_dedfxtp_1 stored value through a supply sag
* Four copies share one supply, which falls from the corner supply to vsag in 1 us, stays 10 us and
* comes back in 1 us. Each copy takes its value at a CLK edge at 10 ns, with CLK left high (h) or low
* (l), and D moves to the other value at 15 ns. D is the sagging supply times a 0/1 pattern, and CLK
* comes from iv_inv_1 on the sagging supply. A level is kept when every Q still holds its value
* after the supply is back. lowest_v is the last level of the list kept before the first loss (the
* corner supply when the first level is lost), found by bisection over the list, so it takes five
* runs of the transient instead of twenty. That is the figure of a scan from the top wherever every
* level below a lost one is lost too.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
.param vsag=0.6
vpwr vpwr 0 pwl(0 {vdd} 30n {vdd} 1.03u {vsag} 11.03u {vsag} 12.03u {vdd})
vgnd vgnd 0 0

* PATTERNS
vrise rise 0 pwl(0 0 9.95n 0 10.05n 1)
vfall fall 0 pwl(0 1 9.95n 1 10.05n 0)
vdown down 0 pwl(0 1 14.95n 1 15.05n 0)
vup up 0 pwl(0 0 14.95n 0 15.05n 1)

* STORE 1, CLK HIGH
bd1h d1h 0 v=v(vpwr)*v(down)
bc1h a1h 0 v=v(vpwr)*v(fall)
xi1h a1h vgnd vgnd vpwr vpwr c1h iv_inv_1
x1h c1h d1h vgnd vgnd vpwr vpwr q1h iv_dedfxtp_1

* STORE 0, CLK HIGH
bd0h d0h 0 v=v(vpwr)*v(up)
bc0h a0h 0 v=v(vpwr)*v(fall)
xi0h a0h vgnd vgnd vpwr vpwr c0h iv_inv_1
x0h c0h d0h vgnd vgnd vpwr vpwr q0h iv_dedfxtp_1

* STORE 1, CLK LOW
bd1l d1l 0 v=v(vpwr)*v(down)
bc1l a1l 0 v=v(vpwr)*v(rise)
xi1l a1l vgnd vgnd vpwr vpwr c1l iv_inv_1
x1l c1l d1l vgnd vgnd vpwr vpwr q1l iv_dedfxtp_1

* STORE 0, CLK LOW
bd0l d0l 0 v=v(vpwr)*v(up)
bc0l a0l 0 v=v(vpwr)*v(rise)
xi0l a0l vgnd vgnd vpwr vpwr c0l iv_inv_1
x0l c0l d0l vgnd vgnd vpwr vpwr q0l iv_dedfxtp_1

.control
set num_threads=1
compose levels values 0.6 0.5 0.4 0.35 0.3 0.25 0.2 0.18 0.16 0.15 0.14 0.13 0.12 0.11 0.1 0.09 0.08 0.07 0.06 0.05
* kept is the last index known kept (-1 for the corner supply), lost the first known lost
let kept = -1
let lost = length(levels)
while lost - kept > 1
  let try = floor((kept + lost) / 2)
  let level = levels[try]
  alterparam vsag = $&level
  reset
  tran 5n 12.2u
  let half = v(vpwr)[0] / 2
  meas tran q1h find v(q1h) at=12.2u
  meas tran q0h find v(q0h) at=12.2u
  meas tran q1l find v(q1l) at=12.2u
  meas tran q0l find v(q0l) at=12.2u
  if q1h > half and q0h < half and q1l > half and q0l < half
    let kept = try
  else
    let lost = try
  end
end
if kept < 0
  let lowest_v = v(vpwr)[0]
else
  let lowest_v = levels[kept]
end
print lowest_v
.endc
.end
