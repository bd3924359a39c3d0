Burst of eight pulses at 8 mA in the high range

.include circuit/gotlume.spice
.include benches/bench.inc
.include benches/burst.inc
.param ref_mod=25u ref_bias=100u ref_core=100u

Vrange range 0 {vdd}

.tran 5p 45n 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata burst_high8.txt v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)
.endc

.end
