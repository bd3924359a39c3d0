* Gotlume VCSEL driver

.subckt gotlume inp inn outp outn iref_mod iref_bias iref_core range en_mod en_bias vdd vss

* Data path
XIN inp inn pre_p pre_n iref_core vbias en_mod en_bias vdd vss input_stage
XPD pre_p pre_n gate_p gate_n vbias en_mod vdd vss predriver
XOS gate_p gate_n outp outn tail_80 tail_240 vss output_stage

* Current sources
XMS tail_80 tail_240 iref_mod range en_mod vbias vdd vss modulation_source
XBS outp iref_bias en_bias vbias vdd vss bias_source

* Wire loads between the blocks
* The pre-driver abuts the output stage, so its outputs reach the switch gates in about 40 um.
Cw_gate_p gate_p vss 10f
Cw_gate_n gate_n vss 10f
Cw_tail_80 tail_80 vss 30f  $ 150 um of Metal5 from the mirror to the switches
Cw_tail_240 tail_240 vss 30f
Cw_outp outp vss 60f  $ 300 um of Metal3 to each pad
Cw_outn outn vss 60f

.ends
