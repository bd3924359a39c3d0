* Input stage and core bias

.subckt input_stage inp inn outp outn iref_core vbias en_mod en_bias vdd vss

* Terminations
XRtp inp center vss rppd w=10u l=1.65u b=0  $ 50 ohm
XRtn inn center vss rppd w=10u l=1.65u b=0
XCc center vss cap_cmim w=30u l=30u  $ 1.35 pF, a common-mode short above 100 MHz

* Input pair
XM1 outn inp tail vss sg13_hv_nmos w=400u l=0.45u ng=40  $ 300 mV at 2.0 V leaves the off device 1.5% (ss_cold) to 6.6% (ff_hot) of the tail, and a wider pair slows every edge
XM2 outp inn tail vss sg13_hv_nmos w=400u l=0.45u ng=40
XMtail sleep_cut tail_gate vss vss sg13_hv_nmos w=5u l=0.5u m=50  $ 50 core units, 5 mA
* Filter the tail's gate, so that the overshoot of vbias on wake does not pull both
* outputs down to 0.4 V. Without it the pre-driver's pair and holds, at L 0.45 um, take
* 3.3 to 3.6 V from drain to source at ff and 3.6 V.
XRtail_gate vbias tail_gate vss rppd w=1u l=19u b=0  $ 4.5 to 5.4 kohm over the corners
XMsw tail sleep_on sleep_cut vss sg13_hv_nmos w=200u l=0.6u ng=20
XMtail_clamp sleep_cut en_b vss vss sg13_hv_nmos w=4u l=0.6u

* Enable inverters
* Open the sleep switch one inverter after the clamp closes, so that the clamp
* takes the charge that the switch's gate kicks into the mirror drain.
XMen_n en_b en_mod vss vss sg13_hv_nmos w=1u l=0.6u
XMen_p en_b en_mod vdd vdd sg13_hv_pmos w=2u l=0.5u
XMsw_n sleep_on en_b vss vss sg13_hv_nmos w=8u l=0.6u
XMsw_p sleep_on en_b vdd vdd sg13_hv_pmos w=16u l=0.5u

* Loads and level shift
XRp outp shift vss rppd w=4u l=2.81u b=0  $ 200 ohm, the 1.0 V swing turns the pre-driver fully off at ss_hot
XRn outn shift vss rppd w=4u l=2.81u b=0
XRs shift vdd vss rppd w=8u l=1.87u b=0  $ 70 ohm lifts the pre-driver's tail, and its on device stays saturated at ss_cold

* Core enable, either enable keeps the core bias alive
XMnor1 core_off en_mod vss vss sg13_hv_nmos w=0.3u l=0.6u  $ small, a wider gate kicks core_off below vss as the enables fall
XMnor2 core_off en_bias vss vss sg13_hv_nmos w=0.3u l=0.6u
XMnor3 nor_mid en_mod vdd vdd sg13_hv_pmos w=1u l=0.5u
XMnor4 core_off en_bias nor_mid vdd sg13_hv_pmos w=1u l=0.5u
XMbias_n en_bias_b en_bias vss vss sg13_hv_nmos w=0.5u l=0.6u
XMbias_p en_bias_b en_bias vdd vdd sg13_hv_pmos w=1u l=0.5u
XCbias_b en_bias_b vss cap_cmim w=4u l=4u  $ 24 fF, or the inverter's own gate charge kicks its output past the rails
* Hold the stack node at vdd while en_bias is high, where it would float above
* vdd with en_mod high too. Only then is XMnor4 off, so the keeper never fights the NOR.
XMnor_keep nor_mid en_bias_b vdd vdd sg13_hv_pmos w=1u l=0.5u
XMinv1 core_on core_off vss vss sg13_hv_nmos w=1u l=0.6u
XMinv2 core_on core_off vdd vdd sg13_hv_pmos w=2u l=0.5u

* Core bias diode with its buffer
XMpin iref_core core_off core_sense vdd sg13_hv_pmos w=16u l=0.5u ng=2  $ opens the reference leg in sleep, and drops under 0.1 V awake
XMpreset core_sense core_on vdd vdd sg13_hv_pmos w=1u l=0.5u
* Drop the core unit's drain to about one gate-source voltage, as the tail units see,
* so that the mirrors copy 100 uA within a few percent despite channel-length modulation.
XMcore_level core_sense core_sense core_mid vss sg13_hv_nmos w=2u l=0.45u
* Cascode the core unit from core_on, so that it never takes the preset level
* of core_sense, and hold its drain at vss in sleep.
XMcore_casc core_mid core_on core_drain vss sg13_hv_nmos w=20u l=0.6u ng=2
XMcore core_drain vbias vss vss sg13_hv_nmos w=5u l=0.5u  $ the core unit, 100 uA
XMcore_clamp core_drain core_off vss vss sg13_hv_nmos w=1u l=0.6u
XMfollow follow_drain core_sense vbias vss sg13_hv_nmos w=40u l=0.6u ng=4  $ 0.6u because core_sense sits at vdd in sleep
XMfsw follow_drain core_off vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMfbias vbias vbias vss vss sg13_hv_nmos w=5u l=0.5u m=3  $ 300 uA keeps the follower pole above the loop's crossover
XMoff vbias core_off vss vss sg13_hv_nmos w=2u l=0.6u
XCcomp core_sense vss cap_cmim w=14u l=14u  $ 0.3 pF sets the dominant pole, about 64 degrees at tt with the vbias line

* Wire loads, vbias runs 600 um across the core
Cwb vbias vss 120f
Cwp outp vss 10f
Cwn outn vss 10f

.ends
