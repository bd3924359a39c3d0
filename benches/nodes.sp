Node levels with data held low, then high, then asleep

.include circuit/gotlume.spice
.include benches/bench.inc
.param ref_mod=100u ref_bias=100u ref_core=100u

Xdut inp inn outp outn iref_mod iref_bias iref_core range en_mod en_bias vdd 0 gotlume

* Wake at 2 ns, awake for 68 ns, then both enables low
Ven_mod en_mod 0 pwl(0 0 2n 0 2.1n {vdd} 70n {vdd} 70.1n 0)
Ven_bias en_bias 0 pwl(0 0 2n 0 2.1n {vdd} 70n {vdd} 70.1n 0)
Vrange range 0 {vdd}
Vdata_p data_p 0 pwl(0 1.6 45n 1.6 45.1n 2.4)
Vdata_n data_n 0 pwl(0 2.4 45n 2.4 45.1n 1.6)

* Tail devices, each the one whose drain is on its block's tail or output
.save allv
+ @n.xdut.xin.xmsw.nsg13_hv_nmos[ids] @n.xdut.xpd.xmsw.nsg13_hv_nmos[ids]
+ @n.xdut.xms.xmc80.nsg13_hv_nmos[ids] @n.xdut.xms.xmc240.nsg13_hv_nmos[ids]
+ @n.xdut.xbs.xmout_shield.nsg13_hv_nmos[ids]
.tran 20p 100n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt allv
wrdata currents.txt @n.xdut.xin.xmsw.nsg13_hv_nmos[ids] @n.xdut.xpd.xmsw.nsg13_hv_nmos[ids] @n.xdut.xms.xmc80.nsg13_hv_nmos[ids] @n.xdut.xms.xmc240.nsg13_hv_nmos[ids] @n.xdut.xbs.xmout_shield.nsg13_hv_nmos[ids]
.endc

.end
