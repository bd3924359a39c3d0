Modulation source full-scale ratio, at the output pair's common source and at the compliance limit

.include circuit/modulation_source.spice
.param ref_mod=100u

Xdut tail_80 tail_240 pin range en_mod vbias vdd 0 modulation_source

Vdd vdd 0 {vdd}
Vrange range 0 {vdd}
Ven_mod en_mod 0 {vdd}

* Tails held at the output pair's common source
Vtail_80 tail_80 0 1.5
Vtail_240 tail_240 0 1.5

* Reference, a PMOS mirror from its own rail as in the driver's benches
Iset set 0 {ref_mod}
Vset rail_set 0 {vdd}
XPset set set rail_set rail_set sg13_hv_pmos w=200u l=2u ng=20
Cset set rail_set 20p
Vref rail_ref 0 {vdd}
XPref ref set rail_ref rail_ref sg13_hv_pmos w=200u l=2u ng=20
Vpin ref pin 0

* Cascode sink bias, one diode-connected core unit
Icore vdd vbias 100u
XMcore vbias vbias 0 0 sg13_hv_nmos w=5u l=0.5u

.control
op
let ratio = -(op1.i(Vtail_80) + op1.i(Vtail_240)) / op1.i(Vpin)
print ratio

* Drop both tails to 0.7 V, the lowest that the tail_headroom row allows in a burst
alter Vtail_80 0.7
alter Vtail_240 0.7
op
let ratio_compliance = -(op2.i(Vtail_80) + op2.i(Vtail_240)) / op2.i(Vpin)
print ratio_compliance

* Repeat in the low range
alter Vrange 0
op
let low_ratio_compliance = -(op3.i(Vtail_80) + op3.i(Vtail_240)) / op3.i(Vpin)
print low_ratio_compliance
.endc

.end
