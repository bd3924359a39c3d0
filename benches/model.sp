Verilog-A model of the driver with the bench's source and emitter

.include benches/step.inc
.param vdd=3.3
.param step_at=22n step_hold=10n step_height=0.8 burst_at=42n period=2.5n pulses=6 stop=57n tmax=2p
.param full_scale=32m bias=8m rise_delay=100p fall_delay=75p
.param rise_fast=36p rise_slow=36p fall_fast=43p fall_slow=43p

* Emitter model and matched dummy
Vemit emit 0 {vdd}
Vdummy dummy 0 {vdd}
Remit emit outp 25
Cemit outp 0 0.5p
Rdummy dummy outn 25
Cdummy outn 0 0.5p

* Data source, 50 ohm Thevenin pair
Rsp data_p inp 50
Rsn data_n inn 50

Ndut inp inn outp outn 0 driver
.model driver gotlume full_scale={full_scale} bias={bias} rise_delay={rise_delay} fall_delay={fall_delay}
+ rise_fast={rise_fast} rise_slow={rise_slow} fall_fast={fall_fast} fall_slow={fall_slow}

.save v(data_p) v(data_n) i(Vemit)
.tran 1p {stop} 0 {tmax}

.control
pre_osdi build/gotlume.osdi
set num_threads=1
set numdgt=12
run
set wr_singlescale
set wr_vecnames
wrdata model.txt v(data_p) v(data_n) i(Vemit)
.endc

.end
