Sleep current after a short wake

.include circuit/gotlume.spice
.include benches/bench.inc
.param ref_mod=100u ref_bias=100u ref_core=100u

Xdut inp inn outp outn iref_mod iref_bias iref_core range en_mod en_bias vdd 0 gotlume

* Awake for 10 ns, then both enables low
Ven_mod en_mod 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Ven_bias en_bias 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vrange range 0 {vdd}
Vdata_p data_p 0 1.6
Vdata_n data_n 0 2.4

.save allv v(en_mod) i(Vdd) i(Vemit) i(Vdummy) i(Vref_mod) i(Vref_bias) i(Vref_core)
.tran 50p 65n 0 200p

.control
run
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(en_mod) i(Vdd) i(Vemit) i(Vdummy) i(Vref_mod) i(Vref_bias) i(Vref_core)
wrdata sleep_nodes.txt allv
.endc

.end
