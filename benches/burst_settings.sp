Bursts at 32 and 8 mA in the high range and at 8 and 2 mA in the low range

.include circuit/gotlume.spice
.include benches/bench.inc
.include benches/burst.inc
.param ref_mod=100u ref_bias=100u ref_core=100u range_high=1

Vrange range 0 {vdd*range_high}

.tran 5p 45n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata burst_high32.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun at 8 mA in the high range
alterparam ref_mod=25u
reset
tran 5p 45n 0 10p
wrdata burst_high8.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun at 8 mA in the low range
alterparam ref_mod=100u
alterparam range_high=0
reset
tran 5p 45n 0 10p
wrdata burst_low8.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)

* Rerun at 2 mA in the low range
alterparam ref_mod=25u
reset
tran 5p 45n 0 10p
wrdata burst_low2.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)
.endc

.end
