iv_inv_1 schematic output levels at a sagged supply, tt corner
* Length pairs (nfet, pfet): the plan's 0.15/0.15, a longer pfet alone, and the drawn 0.20/0.22.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vs=0.15 lpp=0.15 lnn=0.15
vdd vdd 0 {vs}
vh ah 0 {vs}
vl al 0 0
xnh yh ah 0 0 sky130_fd_pr__nfet_01v8 w=0.555 l={lnn}
xph yh ah vdd vdd sky130_fd_pr__pfet_01v8 w=0.755 l={lpp}
xnl yl al 0 0 sky130_fd_pr__nfet_01v8 w=0.555 l={lnn}
xpl yl al vdd vdd sky130_fd_pr__pfet_01v8 w=0.755 l={lpp}
.control
set num_threads=1
compose nlengths values 0.15 0.15 0.20
compose plengths values 0.15 0.30 0.22
foreach i 0 1 2
  let ln = nlengths[$i]
  let lp = plengths[$i]
  foreach v 0.15 0.2 0.3
    alterparam vs=$v
    alterparam lnn=$&ln
    alterparam lpp=$&lp
    reset
    op
    let low = v(yh) / v(vdd)
    let high = v(yl) / v(vdd)
    echo "tt ln=$&ln lp=$&lp vdd=$v low_share=$&low high_share=$&high"
  end
end
.endc
.end
