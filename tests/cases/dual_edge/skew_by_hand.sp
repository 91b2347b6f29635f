iv_dedfxtp_1 clock-to-Q waveforms for reading by hand
* The stimulus of the skew bench at a finer step, written out for the crossings to be read apart.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vd d 0 pwl(0 0 12.45n 0 12.55n {vdd} 17.45n {vdd} 17.55n 0 27.45n 0 27.55n {vdd} 32.45n {vdd} 32.55n 0)
xdut clk d vgnd vgnd vpwr vpwr q iv_dedfxtp_1
cq q 0 {cload}
.control
set num_threads=1
tran 1p 40n
wrdata skew_by_hand.txt v(clk) v(q)
.endc
.end
