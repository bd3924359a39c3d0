Step and burst of the transistors for the model fit

.include circuit/gotlume.spice
.include benches/bench.inc
.include benches/step.inc
.param ref_mod=100u ref_bias=100u ref_core=100u
.param step_at=22n step_hold=10n step_height=0.8 burst_at=42n period=2.5n pulses=6 stop=57n

Xdut inp inn outp outn iref_mod iref_bias iref_core range en_mod en_bias vdd 0 gotlume
Vrange range 0 {vdd}

* Enables, 20 ns before the step
Ven_mod en_mod 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ven_bias en_bias 0 pulse(0 {vdd} 2n 100p 100p 1 2)

.save v(data_p) v(data_n) i(Vemit) i(Vdummy) v(outp)
.tran 5p {stop} 0 10p

.control
set num_threads=1
set numdgt=12
run
set wr_singlescale
set wr_vecnames
wrdata step.txt v(data_p) v(data_n) i(Vemit) i(Vdummy) v(outp)
.endc

.end
