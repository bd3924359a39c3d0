Bursts at the ends of the data swing, edge and common mode

.include circuit/gotlume.spice
.include benches/bench.inc
.param ref_mod=100u ref_bias=100u ref_core=100u
.param swing=0.3 edge=62.5p common=2.0

Xdut inp inn outp outn iref_mod iref_bias iref_core range en_mod en_bias vdd 0 gotlume

* Enables, 20 ns before the first data edge
Ven_mod en_mod 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ven_bias en_bias 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Vrange range 0 {vdd}

* Eight pulses, 1.25 ns wide at the 50% crossings
* swing is the p-p swing at each pin, half of the open-circuit swing behind 50 ohm.
* The delay moves with the edge so that every 50% crossing stays where the burst puts it.
Vdata_p data_p 0 pulse({common-swing} {common+swing} {22n+(62.5p-edge)/2} {edge} {edge} {1.25n-edge} 2.5n 8)
Vdata_n data_n 0 pulse({common+swing} {common-swing} {22n+(62.5p-edge)/2} {edge} {edge} {1.25n-edge} 2.5n 8)

.save v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)
.tran 5p 45n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata data_swing300.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun at 500 mV of swing
alterparam swing=0.5
reset
tran 5p 45n 0 10p
wrdata data_swing500.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun with 30 ps edges at 400 mV
alterparam swing=0.4
alterparam edge=30p
reset
tran 5p 45n 0 10p
wrdata data_edge30.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun with 150 ps edges
alterparam edge=150p
reset
tran 5p 45n 0 10p
wrdata data_edge150.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun at 1.6 V of common mode
alterparam edge=62.5p
alterparam common=1.6
reset
tran 5p 45n 0 10p
wrdata data_common16.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun at 2.4 V of common mode
alterparam common=2.4
reset
tran 5p 45n 0 10p
wrdata data_common24.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)
.endc

.end
