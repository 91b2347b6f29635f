ideal clock source into a 4.8 fF pin, energy counted two ways
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
.param c=4.8f vdd=1.8
vclk clk 0 pulse(0 {vdd} 0.1n 50p 50p 0.45n 1n)
cpin clk 0 {c}
.control
tran 1p 2.1n
let p = v(clk) * -i(vclk)
let q = -i(vclk)
meas tran source_vi integ p from=0.05n to=2.05n
meas tran rise_charge_1 integ q from=0.05n to=0.55n
meas tran rise_charge_2 integ q from=1.05n to=1.55n
let driver_energy = 1.8 * (rise_charge_1 + rise_charge_2)
print source_vi driver_energy
.endc
.end
