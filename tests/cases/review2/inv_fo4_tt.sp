iv_inv_1 against sky130_fd_sc_hd__inv_1, fanout-of-4 delays of the extracted cells side by side
* Each chain: a shaping stage drives four copies, one of which (the cell under test) drives four
* more. The delay is from the middle stage's input to its output at half of the 1.8 V supply.
* Run after 'signoff extract signoff/ivdex.toml sky130_fd_sc_hd__inv_1' with tests/decks.py:
* run(deck, ('iv_inv_1', 'sky130_fd_sc_hd__inv_1'), 'tt_025C_1v80', folder).
.option gmin=1e-15 itl1=100 itl2=50 itl4=10
vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 1.95n 4n)
xiv1 in 0 0 vpwr vpwr iv_n1 iv_inv_1
xiv2 iv_n1 0 0 vpwr vpwr iv_n2 iv_inv_1
xiv3 iv_n1 0 0 vpwr vpwr iv_d1 iv_inv_1
xiv4 iv_n1 0 0 vpwr vpwr iv_d2 iv_inv_1
xiv5 iv_n1 0 0 vpwr vpwr iv_d3 iv_inv_1
xiv6 iv_n2 0 0 vpwr vpwr iv_e1 iv_inv_1
xiv7 iv_n2 0 0 vpwr vpwr iv_e2 iv_inv_1
xiv8 iv_n2 0 0 vpwr vpwr iv_e3 iv_inv_1
xiv9 iv_n2 0 0 vpwr vpwr iv_e4 iv_inv_1
xkit1 in 0 0 vpwr vpwr kit_n1 sky130_fd_sc_hd__inv_1
xkit2 kit_n1 0 0 vpwr vpwr kit_n2 sky130_fd_sc_hd__inv_1
xkit3 kit_n1 0 0 vpwr vpwr kit_d1 sky130_fd_sc_hd__inv_1
xkit4 kit_n1 0 0 vpwr vpwr kit_d2 sky130_fd_sc_hd__inv_1
xkit5 kit_n1 0 0 vpwr vpwr kit_d3 sky130_fd_sc_hd__inv_1
xkit6 kit_n2 0 0 vpwr vpwr kit_e1 sky130_fd_sc_hd__inv_1
xkit7 kit_n2 0 0 vpwr vpwr kit_e2 sky130_fd_sc_hd__inv_1
xkit8 kit_n2 0 0 vpwr vpwr kit_e3 sky130_fd_sc_hd__inv_1
xkit9 kit_n2 0 0 vpwr vpwr kit_e4 sky130_fd_sc_hd__inv_1
.control
tran 0.1p 4.2n 0 0.1p
meas tran iv_rise trig v(iv_n1) val=0.9 fall=1 targ v(iv_n2) val=0.9 rise=1
meas tran iv_fall trig v(iv_n1) val=0.9 rise=1 targ v(iv_n2) val=0.9 fall=1
meas tran kit_rise trig v(kit_n1) val=0.9 fall=1 targ v(kit_n2) val=0.9 rise=1
meas tran kit_fall trig v(kit_n1) val=0.9 rise=1 targ v(kit_n2) val=0.9 fall=1
let iv_rise_ps = iv_rise * 1e12
let iv_fall_ps = iv_fall * 1e12
let kit_rise_ps = kit_rise * 1e12
let kit_fall_ps = kit_fall * 1e12
let rise_ratio = iv_rise / kit_rise
let fall_ratio = iv_fall / kit_fall
print iv_rise_ps kit_rise_ps rise_ratio
print iv_fall_ps kit_fall_ps fall_ratio
.endc
.end
