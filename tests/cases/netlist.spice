* Netlist cases for the netlist and peaking tests

* Pre-driver with two active inductors, one written over two lines
.subckt predriver inp inn outp outn vbias vdd vss
XM1 outn inp tail vss sg13_hv_nmos w=10u l=0.45u ng=2
XM2 outp inn tail vss sg13_hv_nmos w=10u l=0.45u ng=2
XMtail tail vbias vss vss sg13_hv_nmos w=5u l=0.5u m=4
XRp outp vdd vss rppd w=2u l=1.4u b=0
XRn outn vdd vss rppd w=2u l=1.4u b=0
XPp outp gp vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4  $ inductor
XPn outn
+ gn vdd vdd sg13_hv_pmos w=40u l=0.4u ng=4
XRgp outp gp vss rppd w=1u l=1u b=0
* A second finger as extraction may list it, source and drain the other way round
XPp2 vdd gp outp vdd sg13_hv_pmos w=10u l=0.4u
XRgn gn outn vss rppd w=1u l=1u b=0
.ends

* PMOS load whose gate resistor goes to the supply, not to its drain
.subckt plain_load out vdd vss
XP out gate vdd vdd sg13_hv_pmos w=4u l=0.5u
XRg gate vss vss rppd w=1u l=10u b=0
XRl out vdd vss rppd w=1u l=2u b=0
.ends

.subckt driver inp inn outp vbias vdd vss
XPD inp inn middle_p middle_n vbias vdd vss predriver
XLOAD outp vdd vss plain_load
.ends

Xdut inp inn outp vbias vdd 0 driver
XPbench bench_out bench_gate vdd vdd sg13_hv_pmos w=1u l=1u
