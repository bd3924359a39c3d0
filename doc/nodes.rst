Node levels
===========

This file is written by ``make nodes`` (gotlume/nodes.py) from the nodes bench at tt, ss_cold, ss_hot, ff_hot, on the schematic.
The driver is awake with the burst's settings (iref_mod, iref_bias and iref_core 100 uA, range high).
Data is held low for 25 ns and then high for 25 ns, and then both enables fall for 30 ns of sleep.
Each level is the median of the last 5 ns of its hold, in volts.

.. list-table::
   :header-rows: 1

   * - Node
     - tt low
     - tt high
     - tt asleep
     - ss_cold low
     - ss_cold high
     - ss_cold asleep
     - ss_hot low
     - ss_hot high
     - ss_hot asleep
     - ff_hot low
     - ff_hot high
     - ff_hot asleep
   * - gate_n
     - 3.251
     - 2.120
     - 3.300
     - 2.999
     - 1.749
     - 3.000
     - 2.914
     - 1.806
     - 3.000
     - 3.418
     - 2.518
     - 3.600
   * - gate_p
     - 2.120
     - 3.251
     - 3.300
     - 1.749
     - 2.999
     - 3.000
     - 1.806
     - 2.914
     - 3.000
     - 2.518
     - 3.418
     - 3.600
   * - pre_n
     - 2.655
     - 1.854
     - 3.300
     - 2.349
     - 1.468
     - 3.000
     - 2.286
     - 1.475
     - 3.000
     - 2.966
     - 2.262
     - 3.600
   * - pre_p
     - 1.854
     - 2.655
     - 3.300
     - 1.468
     - 2.349
     - 3.000
     - 1.475
     - 2.286
     - 3.000
     - 2.262
     - 2.966
     - 3.600
   * - tail
     - 1.474
     - 1.459
     - 2.465
     - 1.217
     - 1.206
     - 2.082
     - 1.040
     - 1.027
     - 2.173
     - 1.667
     - 1.654
     - 2.846
   * - vbias
     - 0.997
     - 0.997
     - 0.000
     - 1.051
     - 1.051
     - 0.000
     - 1.076
     - 1.076
     - 0.000
     - 0.939
     - 0.939
     - 0.000
   * - xbs.bias_p
     - 2.156
     - 2.156
     - 3.300
     - 1.862
     - 1.862
     - 3.000
     - 1.895
     - 1.895
     - 3.000
     - 2.441
     - 2.441
     - 3.600
   * - xbs.en_b
     - 0.000
     - 0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xbs.out_drain
     - 0.563
     - 0.552
     - -0.199
     - 0.374
     - 0.364
     - -0.287
     - 0.370
     - 0.361
     - -0.231
     - 0.753
     - 0.742
     - -0.130
   * - xbs.ref_drain
     - 0.568
     - 0.568
     - 2.402
     - 0.386
     - 0.386
     - 2.034
     - 0.389
     - 0.389
     - 2.130
     - 0.750
     - 0.750
     - 2.771
   * - xbs.vc
     - 1.610
     - 1.610
     - 0.000
     - 1.443
     - 1.443
     - 0.000
     - 1.441
     - 1.441
     - 0.000
     - 1.772
     - 1.772
     - 0.000
   * - xbs.vc_ref
     - 1.632
     - 1.632
     - 3.300
     - 1.467
     - 1.467
     - 3.000
     - 1.474
     - 1.474
     - 3.000
     - 1.793
     - 1.793
     - 3.600
   * - xbs.vc_ref_foot
     - 0.037
     - 0.037
     - 2.348
     - 0.022
     - 0.022
     - 1.990
     - 0.037
     - 0.037
     - 2.090
     - 0.054
     - 0.054
     - 2.709
   * - xbs.vc_ref_tail
     - 0.662
     - 0.662
     - 2.348
     - 0.493
     - 0.493
     - 1.990
     - 0.539
     - 0.539
     - 2.091
     - 0.828
     - 0.828
     - 2.709
   * - xbs.vc_rep_foot
     - 0.036
     - 0.036
     - -0.281
     - 0.021
     - 0.021
     - -0.314
     - 0.036
     - 0.036
     - -0.232
     - 0.054
     - 0.054
     - -0.209
   * - xbs.vc_rep_tail
     - 0.653
     - 0.653
     - -0.281
     - 0.483
     - 0.483
     - -0.314
     - 0.524
     - 0.524
     - -0.232
     - 0.820
     - 0.820
     - -0.209
   * - xbs.vc_sense
     - 2.745
     - 2.745
     - -0.000
     - 2.616
     - 2.616
     - 0.000
     - 2.604
     - 2.604
     - -0.000
     - 2.872
     - 2.872
     - -0.000
   * - xbs.vc_sink
     - 0.070
     - 0.070
     - 0.000
     - 0.052
     - 0.052
     - 0.000
     - 0.081
     - 0.081
     - 0.000
     - 0.087
     - 0.087
     - 0.000
   * - xbs.vc_supply
     - 3.122
     - 3.122
     - 2.333
     - 2.817
     - 2.817
     - 1.986
     - 2.779
     - 2.779
     - 1.982
     - 3.419
     - 3.419
     - 2.718
   * - xbs.vg
     - 1.063
     - 1.063
     - 0.000
     - 1.122
     - 1.122
     - 0.000
     - 1.140
     - 1.140
     - 0.000
     - 1.004
     - 1.004
     - 0.000
   * - xbs.vg_ref
     - 1.063
     - 1.063
     - 0.000
     - 1.122
     - 1.122
     - 0.000
     - 1.140
     - 1.140
     - 0.000
     - 1.004
     - 1.004
     - 0.000
   * - xbs.vg_sense
     - 2.161
     - 2.161
     - -0.000
     - 2.301
     - 2.301
     - 0.000
     - 2.332
     - 2.332
     - -0.000
     - 2.020
     - 2.020
     - -0.000
   * - xbs.vg_sink
     - 0.042
     - 0.042
     - 0.000
     - 0.036
     - 0.036
     - 0.000
     - 0.056
     - 0.056
     - 0.000
     - 0.047
     - 0.047
     - 0.000
   * - xbs.vg_supply
     - 3.165
     - 3.165
     - 3.303
     - 2.843
     - 2.843
     - 2.779
     - 2.804
     - 2.804
     - 2.765
     - 3.478
     - 3.478
     - 3.727
   * - xin.center
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
     - 2.000
   * - xin.core_off
     - 0.000
     - 0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xin.core_on
     - 3.300
     - 3.300
     - 0.000
     - 3.000
     - 3.000
     - 0.000
     - 3.000
     - 3.000
     - 0.000
     - 3.600
     - 3.600
     - 0.000
   * - xin.core_sense
     - 2.067
     - 2.067
     - 3.300
     - 2.213
     - 2.213
     - 3.000
     - 2.253
     - 2.253
     - 3.000
     - 1.917
     - 1.917
     - 3.600
   * - xin.follow_drain
     - 3.220
     - 3.220
     - 0.000
     - 2.907
     - 2.907
     - 0.000
     - 2.880
     - 2.880
     - 0.000
     - 3.528
     - 3.528
     - 0.000
   * - xin.nor_mid
     - 3.277
     - 3.277
     - 3.300
     - 1.512
     - 1.512
     - 3.000
     - 2.978
     - 2.978
     - 3.000
     - 3.574
     - 3.574
     - 3.600
   * - xin.shift
     - 2.690
     - 2.690
     - 3.300
     - 2.363
     - 2.363
     - 3.000
     - 2.346
     - 2.346
     - 3.000
     - 3.025
     - 3.025
     - 3.600
   * - xin.sleep_cut
     - 0.843
     - 0.843
     - -0.248
     - 0.795
     - 0.795
     - -0.299
     - 0.705
     - 0.705
     - -0.223
     - 0.894
     - 0.894
     - -0.171
   * - xin.tail
     - 0.959
     - 0.959
     - 1.532
     - 0.900
     - 0.900
     - 1.415
     - 0.875
     - 0.875
     - 1.518
     - 1.018
     - 1.018
     - 1.641
   * - xms.bias_degen
     - 0.596
     - 0.596
     - 0.000
     - 0.499
     - 0.499
     - -0.000
     - 0.489
     - 0.489
     - -0.000
     - 0.682
     - 0.682
     - -0.000
   * - xms.bias_gate
     - 2.021
     - 2.021
     - 2.713
     - 1.727
     - 1.727
     - 2.281
     - 1.742
     - 1.742
     - 2.438
     - 2.305
     - 2.305
     - 3.140
   * - xms.bias_low
     - 0.047
     - 0.047
     - 2.712
     - 0.031
     - 0.031
     - 2.281
     - 0.051
     - 0.051
     - 2.437
     - 0.064
     - 0.064
     - 3.139
   * - xms.cascode
     - 1.645
     - 1.645
     - 0.000
     - 1.540
     - 1.540
     - 0.000
     - 1.551
     - 1.551
     - 0.000
     - 1.738
     - 1.738
     - 0.000
   * - xms.cascode_240
     - 1.645
     - 1.645
     - 0.000
     - 1.540
     - 1.540
     - 0.000
     - 1.551
     - 1.551
     - 0.000
     - 1.738
     - 1.738
     - 0.000
   * - xms.cascode_near
     - 1.645
     - 1.645
     - 0.000
     - 1.540
     - 1.540
     - 0.000
     - 1.551
     - 1.551
     - 0.000
     - 1.738
     - 1.738
     - 0.000
   * - xms.cascode_ref
     - 1.648
     - 1.648
     - 3.300
     - 1.558
     - 1.558
     - 3.000
     - 1.599
     - 1.599
     - 3.000
     - 1.740
     - 1.740
     - 3.600
   * - xms.cascode_sense
     - 2.644
     - 2.644
     - 0.001
     - 2.617
     - 2.617
     - 0.000
     - 2.588
     - 2.588
     - 0.001
     - 2.656
     - 2.656
     - 0.001
   * - xms.cascode_sink
     - 0.016
     - 0.016
     - -0.099
     - 0.013
     - 0.013
     - -0.113
     - 0.022
     - 0.022
     - -0.111
     - 0.018
     - 0.018
     - -0.094
   * - xms.diode_degen
     - 0.598
     - 0.598
     - 2.423
     - 0.506
     - 0.506
     - 2.053
     - 0.526
     - 0.526
     - 2.138
     - 0.691
     - 0.691
     - 2.794
   * - xms.diode_foot
     - 0.081
     - 0.081
     - 2.423
     - 0.055
     - 0.055
     - 2.053
     - 0.087
     - 0.087
     - 2.138
     - 0.109
     - 0.109
     - 2.794
   * - xms.drain_80
     - 0.566
     - 0.566
     - -0.000
     - 0.438
     - 0.437
     - -0.000
     - 0.406
     - 0.405
     - -0.000
     - 0.692
     - 0.692
     - 0.000
   * - xms.drain_240
     - 0.566
     - 0.566
     - -0.000
     - 0.438
     - 0.437
     - -0.000
     - 0.406
     - 0.405
     - -0.000
     - 0.692
     - 0.692
     - -0.000
   * - xms.en_b
     - 0.000
     - -0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xms.enable
     - 3.300
     - 3.300
     - 0.000
     - 3.000
     - 3.000
     - 0.000
     - 3.000
     - 3.000
     - 0.000
     - 3.600
     - 3.600
     - 0.000
   * - xms.gate
     - 1.062
     - 1.062
     - 0.000
     - 1.117
     - 1.117
     - -0.000
     - 1.130
     - 1.130
     - 0.000
     - 1.004
     - 1.004
     - 0.000
   * - xms.gate_240
     - 1.062
     - 1.062
     - 0.000
     - 1.117
     - 1.117
     - -0.000
     - 1.130
     - 1.130
     - 0.000
     - 1.004
     - 1.004
     - 0.000
   * - xms.gate_near
     - 1.062
     - 1.062
     - -0.000
     - 1.117
     - 1.117
     - -0.000
     - 1.130
     - 1.130
     - 0.000
     - 1.004
     - 1.004
     - 0.000
   * - xms.load_gate
     - 1.618
     - 1.618
     - 3.300
     - 1.395
     - 1.395
     - 3.000
     - 1.363
     - 1.363
     - 3.000
     - 1.831
     - 1.831
     - 3.600
   * - xms.load_low
     - 0.163
     - 0.163
     - 3.300
     - 0.111
     - 0.111
     - 3.000
     - 0.171
     - 0.171
     - 3.000
     - 0.217
     - 0.217
     - 3.600
   * - xms.mirror_sense
     - 2.003
     - 2.003
     - 0.000
     - 2.154
     - 2.154
     - 0.000
     - 2.118
     - 2.118
     - 0.000
     - 1.852
     - 1.852
     - 0.000
   * - xms.mirror_sink
     - 0.015
     - 0.015
     - 0.042
     - 0.013
     - 0.013
     - 0.023
     - 0.021
     - 0.021
     - 0.113
     - 0.017
     - 0.017
     - 0.066
   * - xms.nand_mid
     - 0.000
     - 0.000
     - 2.412
     - 0.000
     - -0.000
     - 2.047
     - 0.000
     - -0.000
     - 2.140
     - 0.000
     - -0.000
     - 2.780
   * - xms.push_sense
     - 2.277
     - 2.277
     - 3.300
     - 1.872
     - 1.872
     - 3.000
     - 1.919
     - 1.919
     - 3.000
     - 2.686
     - 2.686
     - 3.600
   * - xms.range_b
     - 0.000
     - 0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - -0.000
     - 3.600
   * - xms.range_high
     - 3.300
     - 3.300
     - 0.000
     - 3.000
     - 3.000
     - -0.000
     - 3.000
     - 3.000
     - -0.000
     - 3.600
     - 3.600
     - 0.000
   * - xms.ref_drain
     - 0.579
     - 0.579
     - 0.000
     - 0.471
     - 0.471
     - 0.000
     - 0.466
     - 0.466
     - 0.000
     - 0.698
     - 0.698
     - 0.000
   * - xpd.gn
     - 3.251
     - 2.120
     - 3.300
     - 2.999
     - 1.749
     - 3.000
     - 2.914
     - 1.806
     - 3.000
     - 3.418
     - 2.518
     - 3.600
   * - xpd.gp
     - 2.120
     - 3.251
     - 3.300
     - 1.749
     - 2.999
     - 3.000
     - 1.806
     - 2.914
     - 3.000
     - 2.518
     - 3.418
     - 3.600
   * - xpd.sleep_cut
     - 0.833
     - 0.833
     - -0.258
     - 0.590
     - 0.590
     - -0.314
     - 0.411
     - 0.411
     - -0.231
     - 1.103
     - 1.103
     - -0.174
   * - xpd.tail
     - 0.985
     - 0.985
     - 2.490
     - 0.703
     - 0.703
     - 2.104
     - 0.579
     - 0.579
     - 2.204
     - 1.294
     - 1.294
     - 2.867
   * - inp
     - 1.800
     - 2.200
     - 2.200
     - 1.792
     - 2.208
     - 2.208
     - 1.792
     - 2.208
     - 2.208
     - 1.809
     - 2.191
     - 2.191
   * - inn
     - 2.200
     - 1.800
     - 1.800
     - 2.208
     - 1.792
     - 1.792
     - 2.208
     - 1.792
     - 1.792
     - 2.191
     - 1.809
     - 1.809
   * - outp
     - 3.100
     - 2.304
     - 3.300
     - 2.801
     - 2.011
     - 3.000
     - 2.802
     - 2.026
     - 3.000
     - 3.389
     - 2.614
     - 3.600
   * - outn
     - 2.504
     - 3.300
     - 3.300
     - 2.209
     - 3.000
     - 3.000
     - 2.222
     - 2.999
     - 3.000
     - 2.811
     - 3.587
     - 3.600
   * - iref_mod
     - 2.737
     - 2.737
     - 3.300
     - 2.570
     - 2.570
     - 3.000
     - 2.501
     - 2.501
     - 3.000
     - 2.893
     - 2.893
     - 3.600
   * - iref_bias
     - 2.161
     - 2.161
     - 3.300
     - 2.301
     - 2.301
     - 3.000
     - 2.332
     - 2.332
     - 3.000
     - 2.020
     - 2.020
     - 3.600
   * - iref_core
     - 2.355
     - 2.355
     - 3.300
     - 2.452
     - 2.452
     - 3.000
     - 2.543
     - 2.543
     - 3.000
     - 2.272
     - 2.272
     - 3.600

Tail currents
-------------

Each tail current is the summed drain current of the devices whose drains are on that tail, in mA, over the same holds.
The devices are: input stage tail (xin.xmsw), pre-driver tail (xpd.xmsw), modulation source output (xms.xmc80 + xms.xmc240), bias source output (xbs.xmout_casc).

.. list-table::
   :header-rows: 1

   * - Tail
     - tt low
     - tt high
     - tt asleep
     - ss_cold low
     - ss_cold high
     - ss_cold asleep
     - ss_hot low
     - ss_hot high
     - ss_hot asleep
     - ff_hot low
     - ff_hot high
     - ff_hot asleep
   * - input stage tail
     - 4.362
     - 4.362
     - 0.000
     - 4.188
     - 4.188
     - 0.000
     - 4.246
     - 4.246
     - 0.000
     - 4.508
     - 4.508
     - 0.000
   * - pre-driver tail
     - 11.326
     - 11.326
     - 0.000
     - 10.517
     - 10.517
     - 0.000
     - 10.231
     - 10.231
     - 0.000
     - 12.021
     - 12.021
     - 0.000
   * - modulation source output
     - 31.853
     - 31.852
     - 0.000
     - 31.632
     - 31.630
     - 0.000
     - 31.160
     - 31.154
     - 0.000
     - 31.957
     - 31.956
     - 0.000
   * - bias source output
     - 8.005
     - 7.992
     - 0.000
     - 7.951
     - 7.922
     - 0.000
     - 7.897
     - 7.849
     - 0.000
     - 8.033
     - 8.025
     - 0.000

Device voltages
---------------

Each MOS device's largest gate voltage (the larger of its gate-source and gate-drain voltage) and largest drain-source voltage at ff_hot, with the supply at 3.60 V, in volts.
Awake runs from the start to the enables' 50% fall, and asleep from there to the end of the run, so the data step and the fall of the enables are included.
A device is flagged when either voltage is above the supply by more than 10 mV, or above 3.3 V on an NMOS shorter than 0.6 um or a PMOS shorter than 0.5 um.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - L (um)
     - Gate awake
     - Drain awake
     - Gate asleep
     - Drain asleep
     - Flag
   * - xin.xm1
     - NMOS
     - 0.45
     - 1.377
     - 1.965
     - 1.409
     - 2.113
     - 
   * - xin.xm2
     - NMOS
     - 0.45
     - 1.172
     - 2.002
     - 1.796
     - 2.124
     - 
   * - xin.xmtail
     - NMOS
     - 0.5
     - 0.940
     - 0.898
     - 0.822
     - 0.238
     - 
   * - xin.xmsw
     - NMOS
     - 0.6
     - 2.734
     - 0.340
     - 1.644
     - 1.814
     - 
   * - xin.xmnor1
     - NMOS
     - 0.6
     - 3.600
     - 0.090
     - 3.600
     - 3.600
     - 
   * - xin.xmnor2
     - NMOS
     - 0.6
     - 3.600
     - 0.090
     - 3.600
     - 3.600
     - 
   * - xin.xmnor3
     - PMOS
     - 0.5
     - 1.783
     - 0.917
     - 3.600
     - 1.016
     - 
   * - xin.xmnor4
     - PMOS
     - 0.5
     - 3.600
     - 3.575
     - 3.600
     - 2.871
     - 
   * - xin.xminv1
     - NMOS
     - 0.6
     - 3.678
     - 3.600
     - 3.744
     - 3.648
     - above the supply
   * - xin.xminv2
     - PMOS
     - 0.5
     - 3.690
     - 0.011
     - 3.752
     - 3.600
     - above the supply
   * - xin.xmpin
     - PMOS
     - 0.5
     - 2.352
     - 0.355
     - 2.405
     - 1.340
     - 
   * - xin.xmpreset
     - PMOS
     - 0.5
     - 1.683
     - 1.690
     - 3.600
     - 1.696
     - 
   * - xin.xmcore
     - NMOS
     - 0.5
     - 1.052
     - 1.918
     - 3.600
     - 3.600
     - above 3.3 V at L under 0.6 um
   * - xin.xmfollow
     - NMOS
     - 0.45
     - 1.611
     - 2.632
     - 3.600
     - 2.700
     - above 3.3 V at L under 0.6 um
   * - xin.xmfsw
     - PMOS
     - 0.5
     - 3.690
     - 0.110
     - 3.752
     - 3.600
     - above the supply
   * - xin.xmfbias
     - NMOS
     - 0.5
     - 0.940
     - 0.940
     - 0.822
     - 0.822
     - 
   * - xin.xmoff
     - NMOS
     - 0.6
     - 0.950
     - 0.940
     - 3.600
     - 0.822
     - 
   * - xpd.xm1
     - NMOS
     - 0.45
     - 1.763
     - 2.124
     - 1.709
     - 1.500
     - 
   * - xpd.xm2
     - NMOS
     - 0.45
     - 1.674
     - 2.525
     - 1.734
     - 2.549
     - 
   * - xpd.xmsw
     - NMOS
     - 0.6
     - 2.540
     - 0.262
     - 2.869
     - 3.041
     - 
   * - xpd.xmtail
     - NMOS
     - 0.5
     - 0.940
     - 1.109
     - 0.822
     - 0.352
     - 
   * - xpd.xpp
     - PMOS
     - 0.4
     - 1.082
     - 1.082
     - 0.212
     - 0.231
     - 
   * - xpd.xpn
     - PMOS
     - 0.4
     - 1.123
     - 1.259
     - 1.140
     - 1.280
     - 
   * - xos.xmp
     - NMOS
     - 0.45
     - 1.767
     - 1.771
     - 1.805
     - 1.011
     - 
   * - xos.xmn
     - NMOS
     - 0.45
     - 1.752
     - 2.078
     - 1.388
     - 1.981
     - 
   * - xms.xmen_n
     - NMOS
     - 0.6
     - 3.601
     - 0.097
     - 3.600
     - 3.600
     - 
   * - xms.xmen_p
     - PMOS
     - 0.5
     - 3.601
     - 3.697
     - 3.600
     - 3.652
     - above the supply
   * - xms.xmon_n
     - NMOS
     - 0.6
     - 3.689
     - 3.600
     - 3.651
     - 3.679
     - above the supply
   * - xms.xmon_p
     - PMOS
     - 0.5
     - 3.697
     - 0.009
     - 3.652
     - 3.603
     - above the supply
   * - xms.xmrb_n1
     - NMOS
     - 0.6
     - 3.620
     - 0.010
     - 3.660
     - 0.926
     - above the supply
   * - xms.xmrb_n2
     - NMOS
     - 0.6
     - 3.610
     - 0.010
     - 3.679
     - 2.782
     - above the supply
   * - xms.xmrb_p1
     - PMOS
     - 0.5
     - 3.620
     - 3.620
     - 3.656
     - 3.656
     - above the supply
   * - xms.xmrb_p2
     - PMOS
     - 0.5
     - 3.620
     - 3.620
     - 3.655
     - 3.656
     - above the supply
   * - xms.xmhi_n
     - NMOS
     - 0.6
     - 3.607
     - 3.610
     - 3.605
     - 3.632
     - above the supply
   * - xms.xmhi_p
     - PMOS
     - 0.5
     - 3.620
     - 0.022
     - 3.656
     - 3.607
     - above the supply
   * - xms.xmlp
     - PMOS
     - 1
     - 1.769
     - 1.769
     - 1.812
     - 1.812
     - 
   * - xms.xmlcut
     - NMOS
     - 0.6
     - 3.600
     - 0.218
     - 3.679
     - 3.600
     - above the supply
   * - xms.xmlup
     - PMOS
     - 0.5
     - 1.769
     - 1.769
     - 3.603
     - 1.812
     - 
   * - xms.xmpass
     - PMOS
     - 0.5
     - 1.062
     - 1.045
     - 3.602
     - 3.600
     - 
   * - xms.xmpre
     - NMOS
     - 0.6
     - 1.947
     - 1.853
     - 3.602
     - 1.881
     - 
   * - xms.xmrc
     - NMOS
     - 0.5
     - 1.043
     - 1.157
     - 3.600
     - 1.190
     - above 3.3 V at L under 0.6 um
   * - xms.xmref
     - NMOS
     - 1
     - 1.006
     - 0.701
     - 1.021
     - 0.702
     - 
   * - xms.xmfol
     - NMOS
     - 0.5
     - 0.849
     - 1.686
     - 3.600
     - 3.600
     - above 3.3 V at L under 0.6 um
   * - xms.xmfload
     - PMOS
     - 1
     - 1.769
     - 0.922
     - 1.812
     - 0.926
     - 
   * - xms.xmpup
     - PMOS
     - 0.5
     - 0.922
     - 0.922
     - 3.603
     - 0.926
     - 
   * - xms.xmpush
     - PMOS
     - 0.5
     - 1.686
     - 2.600
     - 3.600
     - 3.600
     - 
   * - xms.xmfsink
     - NMOS
     - 0.5
     - 0.924
     - 0.995
     - 0.931
     - 1.014
     - 
   * - xms.xmfcut
     - NMOS
     - 0.6
     - 3.600
     - 0.017
     - 3.679
     - 0.197
     - above the supply
   * - xms.xmgoff
     - NMOS
     - 0.6
     - 1.100
     - 1.006
     - 3.600
     - 1.009
     - 
   * - xms.xmg240off
     - NMOS
     - 0.6
     - 1.100
     - 1.005
     - 3.600
     - 1.010
     - 
   * - xms.xmbcut
     - NMOS
     - 0.6
     - 3.600
     - 0.064
     - 3.679
     - 3.146
     - above the supply
   * - xms.xmbp
     - PMOS
     - 1
     - 1.297
     - 1.297
     - 1.331
     - 1.331
     - 
   * - xms.xmd
     - NMOS
     - 0.5
     - 1.049
     - 1.049
     - 1.050
     - 1.050
     - 
   * - xms.xmdcut
     - NMOS
     - 0.6
     - 3.600
     - 0.110
     - 3.679
     - 2.797
     - above the supply
   * - xms.xmbo
     - PMOS
     - 1
     - 1.297
     - 0.979
     - 3.146
     - 3.599
     - 
   * - xms.xmcr
     - NMOS
     - 0.5
     - 1.061
     - 1.994
     - 1.079
     - 1.981
     - 
   * - xms.xmcpre
     - NMOS
     - 0.6
     - 2.748
     - 2.680
     - 3.600
     - 2.691
     - 
   * - xms.xmcfol
     - NMOS
     - 0.5
     - 0.979
     - 1.925
     - 3.599
     - 3.600
     - above 3.3 V at L under 0.6 um
   * - xms.xmcsink
     - NMOS
     - 0.5
     - 0.922
     - 1.733
     - 1.032
     - 1.799
     - 
   * - xms.xmccut
     - NMOS
     - 0.6
     - 3.600
     - 0.018
     - 3.679
     - 0.195
     - above the supply
   * - xms.xmcoff
     - NMOS
     - 0.6
     - 1.826
     - 1.750
     - 3.600
     - 1.805
     - 
   * - xms.xmrs_n
     - NMOS
     - 0.6
     - 1.941
     - 0.016
     - 2.612
     - 0.995
     - 
   * - xms.xmrs_p
     - PMOS
     - 0.5
     - 1.750
     - 0.016
     - 3.600
     - 0.995
     - 
   * - xms.xmroff
     - NMOS
     - 0.6
     - 1.750
     - 1.750
     - 3.600
     - 1.860
     - 
   * - xms.xmo80
     - NMOS
     - 1
     - 1.006
     - 0.701
     - 1.009
     - 0.743
     - 
   * - xms.xmc80
     - NMOS
     - 0.5
     - 1.050
     - 0.974
     - 2.849
     - 2.849
     - 
   * - xms.xmo240
     - NMOS
     - 1
     - 1.005
     - 0.700
     - 1.010
     - 0.796
     - 
   * - xms.xmc240
     - NMOS
     - 0.5
     - 1.050
     - 0.974
     - 2.849
     - 2.868
     - 
   * - xms.xmd80
     - NMOS
     - 0.6
     - 0.781
     - 0.701
     - 3.697
     - 0.743
     - above the supply
   * - xms.xmd240
     - NMOS
     - 0.6
     - 0.781
     - 0.700
     - 3.739
     - 0.796
     - above the supply
   * - xbs.xmen_n
     - NMOS
     - 0.6
     - 3.612
     - 0.035
     - 3.600
     - 3.600
     - above the supply
   * - xbs.xmen_p
     - PMOS
     - 0.5
     - 3.612
     - 3.635
     - 3.600
     - 3.624
     - above the supply
   * - xbs.xmref
     - NMOS
     - 1
     - 1.006
     - 0.753
     - 2.774
     - 2.774
     - 
   * - xbs.xmref_casc
     - NMOS
     - 0.6
     - 1.044
     - 1.285
     - 1.558
     - 1.252
     - 
   * - xbs.xmout
     - NMOS
     - 1
     - 1.007
     - 0.767
     - 1.026
     - 0.845
     - 
   * - xbs.xmout_casc
     - NMOS
     - 0.6
     - 1.617
     - 2.636
     - 3.600
     - 3.733
     - above the supply
   * - xbs.xmvg_pass
     - PMOS
     - 0.5
     - 2.049
     - 0.019
     - 3.600
     - 3.600
     - 
   * - xbs.xmvg_sense_off
     - NMOS
     - 0.6
     - 2.030
     - 2.024
     - 3.600
     - 2.251
     - 
   * - xbs.xmvg_supply
     - PMOS
     - 0.5
     - 3.635
     - 0.130
     - 3.624
     - 0.138
     - above the supply
   * - xbs.xmvg_follow
     - NMOS
     - 0.5
     - 1.475
     - 2.498
     - 3.742
     - 3.735
     - above the supply, above 3.3 V at L under 0.6 um
   * - xbs.xmvg_sink
     - NMOS
     - 0.5
     - 0.963
     - 1.062
     - 0.990
     - 1.219
     - 
   * - xbs.xmvg_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.090
     - 1.316
     - 1.265
     - 
   * - xbs.xmvg_ref_off
     - NMOS
     - 0.6
     - 1.012
     - 1.006
     - 3.600
     - 1.274
     - 
   * - xbs.xmvg_off
     - NMOS
     - 0.6
     - 1.039
     - 1.007
     - 3.600
     - 1.026
     - 
   * - xbs.xmbias_p
     - PMOS
     - 1
     - 1.161
     - 1.161
     - 1.160
     - 1.160
     - 
   * - xbs.xmvc_ref_up
     - PMOS
     - 0.5
     - 1.808
     - 1.827
     - 3.600
     - 1.794
     - 
   * - xbs.xmvc_ref
     - NMOS
     - 1
     - 0.967
     - 0.967
     - 1.115
     - 1.115
     - 
   * - xbs.xmvc_ref_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.086
     - 2.712
     - 2.712
     - 
   * - xbs.xmvc_load
     - PMOS
     - 1
     - 1.161
     - 0.822
     - 3.631
     - 3.684
     - above the supply
   * - xbs.xmvc_rep
     - NMOS
     - 1
     - 1.171
     - 2.085
     - 1.105
     - 2.067
     - 
   * - xbs.xmvc_rep_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.085
     - 1.305
     - 1.049
     - 
   * - xbs.xmvc_sense_off
     - NMOS
     - 0.6
     - 2.913
     - 2.914
     - 3.677
     - 2.924
     - above the supply
   * - xbs.xmvc_supply
     - PMOS
     - 0.5
     - 3.635
     - 0.330
     - 3.624
     - 0.928
     - above the supply
   * - xbs.xmvc_follow
     - NMOS
     - 0.5
     - 1.171
     - 1.688
     - 2.756
     - 2.718
     - 
   * - xbs.xmvc_sink
     - NMOS
     - 0.5
     - 0.931
     - 1.802
     - 1.090
     - 1.836
     - 
   * - xbs.xmvc_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.088
     - 1.905
     - 1.905
     - 
   * - xbs.xmvc_off
     - NMOS
     - 0.6
     - 1.804
     - 1.804
     - 3.600
     - 1.908
     - 
