* Burst stimulus

Xdut inp inn outp outn iref_mod iref_bias iref_core range en_mod en_bias vdd 0 gotlume

* Enables, 20 ns before the first data edge
Ven_mod en_mod 0 pulse(0 {vdd} 2n 100p 100p 1 2)
Ven_bias en_bias 0 pulse(0 {vdd} 2n 100p 100p 1 2)

* Eight pulses, 1.25 ns wide at the 50% crossings
Vdata_p data_p 0 pulse(1.6 2.4 22n 62.5p 62.5p 1.1875n 2.5n 8)
Vdata_n data_n 0 pulse(2.4 1.6 22n 62.5p 62.5p 1.1875n 2.5n 8)

.save v(vdd) v(en_mod) v(data_p) v(data_n) i(Vemit) i(Vdummy) i(Vdd) i(Vref_mod) i(Vref_bias) i(Vref_core) v(xdut.tail_80) v(xdut.tail_240)
