* Bias current source

.subckt bias_source out iref_bias en_bias vbias vdd vss

* Enable inverter
XMen_n en_b en_bias vss vss sg13_hv_nmos w=1u l=0.6u
XMen_p en_b en_bias vdd vdd sg13_hv_pmos w=2u l=0.5u

* Reference side
XMref ref_drain vg_ref vss vss sg13_hv_nmos w=10u l=1u ng=2
XMref_casc iref_bias vc_ref ref_drain vss sg13_hv_nmos w=10u l=0.6u ng=2  $ 0.6u because vc_ref sits at vdd in sleep

* Output side
XMout out_drain vg vss vss sg13_hv_nmos w=10u l=1u ng=2 m=80
XMout_casc out_mid vc out_drain vss sg13_hv_nmos w=10u l=0.6u ng=2 m=80
* Shield the cascode from the 0.8 V swing on outp with a second cascode whose gate is on
* vdd. Without it the swing reaches vc through the cascode's gate-drain capacitance, and
* the slow cascode loop lets each pulse top and low level creep by 2 to 3% of the swing.
XMout_shield out vdd out_mid vss sg13_hv_nmos w=10u l=0.6u ng=2 m=80  $ narrow, its drain loads the emitter node
* Clamp the mirror drain in sleep. The falling gate lines kick it 0.34 V below vss
* at ss_cold, and nothing else pulls it back.
XMout_clamp out_drain en_b vss vss sg13_hv_nmos w=6u l=0.6u

* Mirror gate buffer
* Isolate the follower gate from the pin in sleep and hold it at vss, because the pin
* rises to vdd and would drive the gate line far above its level on wake.
XMvg_pass iref_bias en_b vg_sense vdd sg13_hv_pmos w=4u l=0.5u
XMvg_sense_off vg_sense en_b vss vss sg13_hv_nmos w=1u l=0.6u
* Run the followers from vdd. Their gates sit at vss in sleep, which cuts the leg.
XMvg_follow vdd vg_sense vg_ref vss sg13_hv_nmos w=33u l=0.6u ng=8  $ keeps the pin at 2.4 V or less at 3.0 V
XRvg_iso vg_ref vg vss rppd w=1u l=4.5u b=0  $ 1.2k, keeps the 2.5 pF line out of the loop and filters the wake step
XMvg_sink vg_ref vbias vg_sink vss sg13_hv_nmos w=5u l=0.5u
* Carry most of the follower current in a resistor, because vbias settles later than this loop
XRvg_sink vg_ref vg_sink vss rppd w=1u l=10u b=0  $ 2.7k, 0.3 to 0.4 mA
XMvg_cut vg_sink en_bias vss vss sg13_hv_nmos w=8u l=0.6u  $ narrow, its charge kicks vg_sink below vss as it turns off
XMvg_clamp vg_sink en_b vss vss sg13_hv_nmos w=2u l=0.6u
XMvg_ref_off vg_ref en_b vss vss sg13_hv_nmos w=1u l=0.6u
XMvg_off vg en_b vss vss sg13_hv_nmos w=2u l=0.6u

* Cascode bias
* Hold vc_ref at vdd in sleep, so the reference cascode conducts as soon as the mirror
* gate rises and the stack pulls vc_ref down to its level.
XMbias_p bias_p bias_p vdd vdd sg13_hv_pmos w=10u l=1u
XRvc_top bias_p vc_ref vss rppd w=0.5u l=27u b=0  $ 30 to 45 uA, from the supply so it does not wait for vbias
XMvc_ref_up vc_ref en_bias vdd vdd sg13_hv_pmos w=1u l=0.5u
XMvc_ref vc_ref vc_ref vc_ref_tail vss sg13_hv_nmos w=20u l=1u ng=2
XRvc_ref vc_ref_tail vc_ref_foot vss rppd w=1u l=64u b=0  $ 16.7k, mirror units at Vds 0.38 to 0.77 V
XMvc_ref_cut vc_ref_foot en_bias vss vss sg13_hv_nmos w=1u l=0.6u  $ narrow, its charge kicks vc_ref_foot below vss as it turns off

* Output cascode buffer
XMvc_load vc_sense bias_p vdd vdd sg13_hv_pmos w=10u l=1u
XMvc_rep vc_sense vc vc_rep_tail vss sg13_hv_nmos w=20u l=1u ng=2
XRvc_rep vc_rep_tail vc_rep_foot vss rppd w=1u l=64u b=0
XMvc_rep_cut vc_rep_foot en_bias vss vss sg13_hv_nmos w=1u l=0.6u
XMvc_rep_clamp vc_rep_tail en_b vss vss sg13_hv_nmos w=2u l=0.6u  $ the falling cascode line kicks the replica source below vss
XCvc_sense vc_sense vss cap_cmim w=2.4u l=2.4u  $ 9 fF, a larger one delays the cascode line and the wake overshoots
XMvc_sense_off vc_sense en_b vss vss sg13_hv_nmos w=1u l=0.6u
XMvc_follow vdd vc_sense vc vss sg13_hv_nmos w=33u l=0.6u ng=8  $ leaves XMvc_load 0.31 V at ss_cold
XMvc_sink vc vbias vc_sink vss sg13_hv_nmos w=5u l=0.5u
XRvc_sink vc vc_sink vss rppd w=1u l=25u b=0  $ 6.6k, about 0.2 mA
XMvc_cut vc_sink en_bias vss vss sg13_hv_nmos w=8u l=0.6u
XMvc_off vc en_b vss vss sg13_hv_nmos w=2u l=0.6u

* Wire loads, 300 um of Metal2 each
Cwire_vg vg vss 60f
Cwire_vc vc vss 60f

.ends
