Output stage alone, tails at the switching crossing and with data held

Xdut gp gn outp outn tail_80 tail_240 0 output_stage

* Supply for the emitter model and the gate sources
Vdd vdd 0 {vdd}

* Gates through 50 ohm, both half the pre-driver's 1.1 V swing below vdd
Vgp gp_drive 0 {vdd - 0.55}
Vgn gn_drive 0 {vdd - 0.55}
Rgp gp_drive gp 50
Rgn gn_drive gn 50

* Emitter model and matched dummy, with the bias source's 8 mA at outp
Vemit emit 0 {vdd}
Remit emit outp 25
Cemit outp 0 0.5p
Ibias outp 0 8m
Vdummy dummy 0 {vdd}
Rdummy dummy outn 25
Cdummy outn 0 0.5p

* Tail currents of the two mirror segments, 32 mA in all
Itail_80 tail_80 0 8m
Itail_240 tail_240 0 24m

.control
option num_threads=1

* Take the crossing
op
echo "tail_cross_v = $&v(tail_80)"
echo "tail_cross_v = $&v(tail_240)"

* Hold data high, gp at vdd and gn 1.1 V below
alter Vgp dc = $&v(vdd)
let gn_low = v(vdd) - 1.1
alter Vgn dc = $&gn_low
op
echo "tail_on_v = $&v(tail_80)"
echo "tail_on_v = $&v(tail_240)"
let off_ua = -i(Vdummy) * 1e6
echo "off_ua = $&off_ua"
.endc

.end
