iv_inv_1 input capacitance by small-signal analysis across the input swing
* At each of 37 input levels from 0 to 1.8 V the capacitance is the imaginary part of the input
* current at 1 MHz over 2 pi f. The output carries the 6 fF load of the grid point that sets
* the pin capacitance in the tables.
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 1.8
va a 0 dc 0 ac 1
xdut a 0 0 vpwr vpwr y iv_inv_1
cy y 0 6f
.control
let level = 0
while level le 1.8001
  alter va dc = level
  ac lin 1 1e6 1e6
  let capacitance = -imag(i(va)) / (2 * 3.141592653589793 * 1e6)
  echo "ac_point $&level $&capacitance"
  let level = level + 0.05
end
.endc
.end
