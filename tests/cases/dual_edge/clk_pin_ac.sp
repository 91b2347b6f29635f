iv_dedfxtp_1 CLK pin capacitance from small-signal runs with CLK low and high
* The pin's susceptance at 10 MHz, with D held at 0, at the operating point with CLK at each rail.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
.param level=0
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 dc {level*vdd} ac 1
xdut clk vgnd vgnd vgnd vpwr vpwr q iv_dedfxtp_1
cq q 0 2f
.control
set num_threads=1
let low_ff = 0
let high_ff = 0
ac lin 1 10meg 10meg
let low_ff = -imag(i(vclk)) / (2 * pi * 10e6) * 1e15
alterparam level = 1
reset
ac lin 1 10meg 10meg
let high_ff = -imag(i(vclk)) / (2 * pi * 10e6) * 1e15
print low_ff high_ff
.endc
.end
