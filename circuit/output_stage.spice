* Output switch pairs

.subckt output_stage gp gn outp outn tail_80 tail_240 vss

* Switches of the 80-unit segment
* One pair a segment, so that in the low range only the small pair steers the
* current and its tail carries a quarter of the capacitance.
XMp80  outp gp tail_80 vss sg13_hv_nmos w=75u l=0.45u ng=15
XMn80  outn gn tail_80 vss sg13_hv_nmos w=75u l=0.45u ng=15

* Switches of the 240-unit segment
XMp240 outp gp tail_240 vss sg13_hv_nmos w=225u l=0.45u ng=45  $ with the 80-unit pair, 32 mA with both tails above 0.7 V through each crossing
XMn240 outn gn tail_240 vss sg13_hv_nmos w=225u l=0.45u ng=45

* Wire loads, pads and tails
Cwp outp vss 60f
Cwn outn vss 60f
Cwt80 tail_80 vss 20f
Cwt240 tail_240 vss 20f

.ends
