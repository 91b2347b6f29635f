iv_dedfxtp_1 clock energy per data bit against sky130_fd_sc_hd__dfxtp_1 at twice the clock rate
* Each cell is run with D held at 0 and at 1, on supplies and clocks of its own. iv_dedfxtp_1 is
* clocked at 50 MHz and takes a bit at both edges, the kit's flop at 100 MHz, so both take four bits
* in the 40 ns window. An ideal clock source takes back the charge that it sends into CLK, so each
* clock driver is charged the supply voltage times the charge that it sends out after its rising
* edges, and nothing is credited for the falling ones.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vgnd vgnd 0 0
vd1 d1 0 {vdd}

* ONE BIT PER EDGE, 20 NS PERIOD
vpd0 pd0 0 {vdd}
vpd1 pd1 0 {vdd}
vcd0 cd0 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vcd1 cd1 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xd0 cd0 vgnd vgnd vgnd pd0 pd0 qd0 iv_dedfxtp_1
xd1 cd1 d1 vgnd vgnd pd1 pd1 qd1 iv_dedfxtp_1
cqd0 qd0 0 2f
cqd1 qd1 0 2f

* KIT FLOP, 10 NS PERIOD
vpk0 pk0 0 {vdd}
vpk1 pk1 0 {vdd}
vck0 ck0 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vck1 ck1 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xk0 ck0 vgnd vgnd vgnd pk0 pk0 qk0 sky130_fd_sc_hd__dfxtp_1
xk1 ck1 d1 vgnd vgnd pk1 pk1 qk1 sky130_fd_sc_hd__dfxtp_1
cqk0 qk0 0 2f
cqk1 qk1 0 2f

.control
set num_threads=1
tran 5p 60n
let supply = v(pd0)[0]

* SUPPLY CHARGE OVER THE WINDOW
let ipd = -i(vpd0) - i(vpd1)
let ipk = -i(vpk0) - i(vpk1)
meas tran qsd integ ipd from=20n to=60n
meas tran qsk integ ipk from=20n to=60n

* CLOCK CHARGE AFTER RISING EDGES
let icd = -i(vcd0) - i(vcd1)
let ick = -i(vck0) - i(vck1)
meas tran qcd1 integ icd from=20.95n to=25n
meas tran qcd2 integ icd from=40.95n to=45n
meas tran qck1 integ ick from=20.95n to=25n
meas tran qck2 integ ick from=30.95n to=35n
meas tran qck3 integ ick from=40.95n to=45n
meas tran qck4 integ ick from=50.95n to=55n

* EIGHT BITS FOR EACH CELL
let dut_fj = supply * (qsd + qcd1 + qcd2) / 8 * 1e15
let kit_fj = supply * (qsk + qck1 + qck2 + qck3 + qck4) / 8 * 1e15
let clk_pin_ff = (qcd1 + qcd2) / 4 / supply * 1e15
let ratio = dut_fj / kit_fj
print dut_fj kit_fj clk_pin_ff ratio
.endc
.end
