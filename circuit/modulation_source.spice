* Modulation current source

.subckt modulation_source tail_80 tail_240 iref_mod range en_mod vbias vdd vss

* Enable inverters
XMen_n  en_b en_mod vss vss sg13_hv_nmos w=4u l=0.6u
XMen_p  en_b en_mod vdd vdd sg13_hv_pmos w=8u l=0.5u
XMon_n  enable en_b vss vss sg13_hv_nmos w=6u l=0.6u
XMon_p  enable en_b vdd vdd sg13_hv_pmos w=16u l=0.5u    $ every bias leg and the sense kick wait for this edge

* Range gate, high only while enabled
XMrb_n1 range_b range nand_mid vss sg13_hv_nmos w=2u l=0.6u
XMrb_n2 nand_mid enable vss vss sg13_hv_nmos w=2u l=0.6u
XMrb_p1 range_b range vdd vdd sg13_hv_pmos w=2u l=0.5u
XMrb_p2 range_b enable vdd vdd sg13_hv_pmos w=2u l=0.5u
XMhi_n  range_high range_b vss vss sg13_hv_nmos w=4u l=0.6u
XMhi_p  range_high range_b vdd vdd sg13_hv_pmos w=16u l=0.5u ng=2  $ holds range_high at vdd against the kick of load_gate as it rises in sleep

* Load bias
XMlp    load_gate load_gate vdd vdd sg13_hv_pmos w=5u l=1u
XRlp    load_gate load_low vss rppd w=0.5u l=36u b=0        $ 19 kohm, about 80 uA, settles within a nanosecond of wake
XMlcut  load_low enable vss vss sg13_hv_nmos w=1u l=0.6u
XMlup   load_gate enable vdd vdd sg13_hv_pmos w=1u l=0.5u   $ the leaky diode alone leaves the pin cascode conducting microamps

* Reference side
* Take the pin through a common-gate PMOS on the load bias, so that the pin
* sits only about 0.5 V below vdd. The bench source then swings less out of
* triode on wake, and the current overshoot it delivers is smaller.
XMpass  iref_mod load_gate mirror_sense vdd sg13_hv_pmos w=40u l=0.5u ng=4
* Preset the sense node at vss in sleep and kick it up on wake, so that the
* loop always approaches its level from below.
XMpre   mirror_sense en_b vss vss sg13_hv_nmos w=1u l=0.6u
XCsk    enable mirror_sense cap_cmim w=6.6u l=6.6u          $ 66 fF stops short of the lowest level, ff_hot at 25 uA
XMrc    mirror_sense cascode_ref ref_drain vss sg13_hv_nmos w=6u l=0.6u ng=2   $ 0.6u because cascode_ref sits at vdd in sleep
XMref   ref_drain gate_near vss vss sg13_hv_nmos w=10u l=1u ng=2
XMref_dummy ref_drain vss ref_drain vss sg13_hv_nmos w=20u l=1u ng=4   $ the drawn reference's drain-side dummies, shorted to its drain

* Mirror gate buffer
* The follower carries a fixed current and the PMOS pushes the line current,
* so the sense node stays put while the line charges. With a plain follower
* the sense node drifts down after wake, and the reference device discharges
* it on top of the pin current.
XMfol   push_sense mirror_sense gate_near vss sg13_hv_nmos w=80u l=0.6u ng=8  $ 0.6u because push_sense sits at vdd in sleep
XMfload push_sense load_gate vdd vdd sg13_hv_pmos w=10u l=1u   $ 150 uA keeps the inner loop well ahead of the mirror loop
XMpup   push_sense enable vdd vdd sg13_hv_pmos w=1u l=0.5u
XMpush  gate_near push_sense vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6  $ several mA for the line at ss_hot, small enough for 60 degrees
XMfsink gate_near vbias mirror_sink vss sg13_hv_nmos w=5u l=0.5u
XMfcut  mirror_sink enable vss vss sg13_hv_nmos w=10u l=0.6u
XMfclamp mirror_sink en_b vss vss sg13_hv_nmos w=1u l=0.6u  $ the node floats between two off devices in sleep
XRbleed gate_near vss vss rppd w=2u l=20u b=0               $ 2.6 kohm, pulls down before vbias is up
* Isolate each segment's line by its own resistor, so that in range low the
* idle segment does not load the 80-unit line.
XRgate  gate_near gate vss rppd w=1.5u l=3.5u b=0           $ 650 ohm, 3.1 ns with the 80-unit line and its hold
XRg240  gate_near gate_240 vss rppd w=4u l=2.66u b=0        $ 190 ohm, 2.4 ns with the 240-unit line and its hold
XMgoff  gate en_b vss vss sg13_hv_nmos w=4u l=0.6u
XMg240off gate_240 en_b vss vss sg13_hv_nmos w=8u l=0.6u

* Gate line holds at the array
* The tail's dip at each switch crossing reaches the gate lines through the mirror's
* gate-drain capacitance, and each line then recovers through its resistor during the
* pulse. MOS capacitors hold the lines, since they store far less charge on wake than a
* MIM capacitor of the same held value.
XMhold240 vss gate_240 vss vss sg13_hv_nmos w=35u l=4u ng=7 m=4  $ 2.3 to 2.4 pF, a quarter of the line's own, since larger holds tip the tops into overshoot at ss_cold
XMhold80 vss gate vss vss sg13_hv_nmos w=15u l=4u ng=3 m=4        $ 1.0 pF

* Cascode line holds at the array
* The same dip pulls the cascode lines down through the cascodes' gate-drain capacitance,
* and the mirror drains follow them into triode at ss_hot. Holds of about half the lines'
* gate capacitance keep the tops flat there, and larger ones make them creep at ss_cold.
XMhold_c240 vss cascode_240 vss vss sg13_hv_nmos w=9u l=4u ng=3 m=4  $ 0.63 pF
XMhold_c vss cascode vss vss sg13_hv_nmos w=3u l=4u m=4              $ 0.21 pF

* Cascode bias reference
XRbias  bias_gate bias_low vss rppd w=0.5u l=80u b=0        $ 42 kohm, about 50 uA
XMbcut  bias_low enable vss vss sg13_hv_nmos w=2u l=0.6u
XMbp    bias_gate bias_gate vdd vdd sg13_hv_pmos w=16u l=1u     $ wide with XMbo, for a low saturation voltage

* Reference cascode gate
* Feed the diode from a resistor so that the gate sits at vdd in sleep and
* settles within a nanosecond of wake. The reference leg then conducts as
* soon as the mirror gate rises.
XRtop   vdd cascode_ref vss rppd w=0.5u l=39u b=0           $ 20 kohm puts the reference drain within 20 mV of the mirror drains at ss_cold and ss_hot
XMd     cascode_ref cascode_ref diode_degen vss sg13_hv_nmos w=6u l=0.5u ng=2
XRd     diode_degen diode_foot vss rppd w=2u l=48u b=0
XMdcut  diode_foot enable vss vss sg13_hv_nmos w=2u l=0.6u

* Output cascode buffer
XMbo    cascode_sense bias_gate vdd vdd sg13_hv_pmos w=16u l=1u m=2  $ 0.33 V across it at ss_cold and ss_hot, 0.26 and 0.32 V needed
XMcr    cascode_sense cascode_near bias_degen vss sg13_hv_nmos w=3u l=0.45u  $ one output cascode unit
XRcr    bias_degen vss vss rppd w=2u l=44u b=0              $ 5.7 kohm, mirror drains at 0.41 V at ss_hot, where the mirror saturates at 0.39 V
XMcpre  cascode_sense en_b vss vss sg13_hv_nmos w=1u l=0.6u
XMcfol  vdd cascode_sense cascode_near vss sg13_hv_nmos w=96u l=0.6u ng=8  $ 0.6u because it takes vdd in sleep
XMcsink cascode_near vbias cascode_sink vss sg13_hv_nmos w=1.5u l=0.5u  $ 33 to 41 uA, light so that the follower needs 50 to 60 mV less gate drive and the bias PMOS keeps its headroom
XMccut  cascode_sink enable vss vss sg13_hv_nmos w=10u l=0.6u
XMcclamp cascode_sink en_b vss vss sg13_hv_nmos w=1u l=0.6u  $ the node floats between two off devices in sleep
XRcasc  cascode_near cascode vss rppd w=4u l=3u b=0         $ 212 ohm line isolation, which keeps 50 degrees at ff_hot with the holds on the line
XMcoff  cascode en_b vss vss sg13_hv_nmos w=8u l=0.6u

* Range switch
XMrs_n  cascode range_high cascode_240 vss sg13_hv_nmos w=10u l=0.6u
XMrs_p  cascode range_b cascode_240 vdd sg13_hv_pmos w=10u l=0.5u
XMroff  cascode_240 range_b vss vss sg13_hv_nmos w=6u l=0.6u

* Output segments
XMo80   drain_80 gate vss vss sg13_hv_nmos w=10u l=1u ng=2 m=80
XMc80   tail_80 cascode drain_80 vss sg13_hv_nmos w=30u l=0.45u ng=10 m=8  $ ten-unit elements of 3 um units, narrow for a light tail; 0.9% low at 0.7 V at ss_cold, 3.0% at ss_hot
XMo240  drain_240 gate_240 vss vss sg13_hv_nmos w=10u l=1u ng=2 m=240
XMc240  tail_240 cascode_240 drain_240 vss sg13_hv_nmos w=30u l=0.45u ng=10 m=24
* Clamp the mirror drains in sleep, each in proportion to its segment. The falling
* lines kick the drains 0.2 V below vss at ss_cold through 2 um clamps, and the
* cascodes then leak microamps for tens of ns.
XMd80   drain_80 en_b vss vss sg13_hv_nmos w=6u l=0.6u
XMd240  drain_240 en_b vss vss sg13_hv_nmos w=18u l=0.6u

.ends
