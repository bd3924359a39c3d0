* Pre-driver with active-inductor loads

.subckt predriver inp inn outp outn vbias en_mod vdd vss

* Switching pair
XM1 outn inp tail vss sg13_hv_nmos w=150u l=0.45u ng=12  $ switches fully from 0.9 V, small drain for the load's resonance
XM2 outp inn tail vss sg13_hv_nmos w=150u l=0.45u ng=12

* Inductor holds
* Each hold draws a share of the tail through the rising side's gate resistor,
* so that side's inductor keeps conducting until its output reaches the top.
XMhp gp inp tail vss sg13_hv_nmos w=5u l=0.45u ng=2  $ about 0.5 mA, which holds the gate about 0.25 V under its output
XMhn gn inn tail vss sg13_hv_nmos w=5u l=0.45u ng=2

* Enable inverters
* Open the sleep switch one inverter after the clamp closes, so that the clamp
* takes the charge that the switch's gate kicks into the mirror drain.
XMen_n en_b en_mod vss vss sg13_hv_nmos w=6u l=0.6u
XMen_p en_b en_mod vdd vdd sg13_hv_pmos w=12u l=0.5u
XMsw_n sleep_on en_b vss vss sg13_hv_nmos w=4u l=0.6u  $ weak, so the tail turns off slowly and the loads do not ring past vdd
XMsw_p sleep_on en_b vdd vdd sg13_hv_pmos w=64u l=0.5u ng=8  $ holds the switch gate at vdd while the tail recovers from the wake overshoot of vbias

* Tail from the core bias
XMsw tail sleep_on sleep_cut vss sg13_hv_nmos w=600u l=0.6u ng=60  $ sleep cut in the drain, 70 mV at ss_hot leaves the mirror 0.6 V
XMtail sleep_cut vbias vss vss sg13_hv_nmos w=5u l=0.5u m=120  $ 120 core units, 12 mA
XMtail_clamp sleep_cut en_b vss vss sg13_hv_nmos w=8u l=0.6u

* Resistive loads
XRp outp vdd vss rppd w=1.9u l=1.2u b=0  $ 200 ohm, holds the off side within 0.11 V of vdd
XRn outn vdd vss rppd w=1.9u l=1.2u b=0

* Active inductors
XPp outp gp vdd vdd sg13_hv_pmos w=400u l=0.4u ng=40  $ carries about half of the on-side current, so its gate lag drives both edges
XPn outn gn vdd vdd sg13_hv_pmos w=400u l=0.4u ng=40
XRgp gp outp vss rppd w=1.01u l=1.6u b=0  $ 480 ohm, about 4 times 1/gm on the on side, drawn load resonant at 2.06 GHz at ss_hot
XRgn gn outn vss rppd w=1.01u l=1.6u b=0

.ends
