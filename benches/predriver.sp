Pre-driver swing and edges into the switch gates

.include circuit/predriver.spice

Vdd vdd 0 {vdd}
Ven en_mod 0 {vdd}

* Core bias unit
Icore vdd vbias 100u
XMcore vbias vbias 0 0 sg13_hv_nmos w=5u l=0.5u

* Input stage outputs, 200 ohm each
Vdata_p data_p 0 pulse({vdd - 1.3} {vdd - 0.4} 3n 60p 60p 2.44n 5n 1)
Vdata_n data_n 0 pulse({vdd - 0.4} {vdd - 1.3} 3n 60p 60p 2.44n 5n 1)
Rsp data_p inp 200
Rsn data_n inn 200

Xdut inp inn outp outn vbias en_mod vdd 0 predriver

* Switch gates, 0.6 pF a side
XCgate_p outp 0 cap_cmim w=20u l=20u  $ the drawn gates take 0.57 pF at 32 mA, their most, and the wire the rest
XCgate_n outn 0 cap_cmim w=20u l=20u

.save v(outp) v(outn) v(inp) v(inn)
.tran 2p 7n 0 5p

.control
run
meas tran low avg v(outp) from=2.5n to=3n
meas tran high avg v(outp) from=5n to=5.5n
let swing_v = high - low
meas tran rise_s trig v(outp) val=low+0.1*swing_v rise=1 targ v(outp) val=low+0.9*swing_v rise=1
meas tran fall_s trig v(outp) val=low+0.9*swing_v fall=1 targ v(outp) val=low+0.1*swing_v fall=1
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
print swing_v rise_ps fall_ps
.endc

.end
