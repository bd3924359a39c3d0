* Output switch pairs

.subckt output_stage gp gn outp outn tail_80 tail_240 vss

* Switches of the 80-unit segment
* One pair a segment, so that in the low range only the small pair steers the
* current and its tail carries a quarter of the capacitance.
* Fingers of 6.25 um, as drawn in six-finger units interleaved ABBA.
XMp80  outp gp tail_80 vss sg13_hv_nmos w=75u l=0.45u ng=12
XMn80  outn gn tail_80 vss sg13_hv_nmos w=75u l=0.45u ng=12

* Switches of the 240-unit segment
XMp240 outp gp tail_240 vss sg13_hv_nmos w=225u l=0.45u ng=36  $ with the 80-unit pair, 32 mA with both tails above 0.7 V through each crossing
XMn240 outn gn tail_240 vss sg13_hv_nmos w=225u l=0.45u ng=36

.ends
