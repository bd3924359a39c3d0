Node levels
===========

This file is written by ``make nodes`` (gotlume/nodes.py) from the nodes bench at tt, ss_cold, ss_hot, ff_hot, on the schematic.
The driver wakes from sleep with the burst's settings (iref_mod, iref_bias and iref_core 100 uA, range high).
Both enables rise at 2 ns with data low, data steps high at 45 ns, and both enables fall at 70 ns for 30 ns of sleep.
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
     - 3.198
     - 2.093
     - 3.300
     - 2.889
     - 1.724
     - 3.000
     - 2.902
     - 1.746
     - 3.000
     - 3.504
     - 2.469
     - 3.600
   * - gate_p
     - 2.090
     - 3.199
     - 3.300
     - 1.721
     - 2.889
     - 3.000
     - 1.743
     - 2.902
     - 3.000
     - 2.465
     - 3.504
     - 3.600
   * - pre_n
     - 2.935
     - 1.913
     - 3.300
     - 2.617
     - 1.528
     - 3.000
     - 2.603
     - 1.517
     - 3.000
     - 3.248
     - 2.310
     - 3.600
   * - pre_p
     - 1.903
     - 2.938
     - 3.300
     - 1.518
     - 2.620
     - 3.000
     - 1.507
     - 2.606
     - 3.000
     - 2.299
     - 3.251
     - 3.600
   * - tail_80
     - 1.430
     - 1.419
     - 2.480
     - 1.132
     - 1.125
     - 2.095
     - 1.020
     - 1.010
     - 2.191
     - 1.725
     - 1.710
     - 2.864
   * - tail_240
     - 1.430
     - 1.419
     - 2.484
     - 1.132
     - 1.125
     - 2.098
     - 1.020
     - 1.010
     - 2.195
     - 1.725
     - 1.710
     - 2.868
   * - vbias
     - 1.027
     - 1.026
     - 0.000
     - 1.080
     - 1.079
     - 0.000
     - 1.112
     - 1.110
     - 0.001
     - 0.972
     - 0.970
     - 0.000
   * - xbs.bias_p
     - 2.163
     - 2.163
     - 3.300
     - 1.866
     - 1.866
     - 3.000
     - 1.903
     - 1.903
     - 3.000
     - 2.452
     - 2.452
     - 3.600
   * - xbs.en_b
     - -0.000
     - -0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - -0.000
     - -0.000
     - 3.000
     - -0.000
     - -0.000
     - 3.600
   * - xbs.out_drain
     - 0.556
     - 0.557
     - -0.000
     - 0.361
     - 0.361
     - -0.000
     - 0.356
     - 0.356
     - -0.000
     - 0.753
     - 0.754
     - -0.000
   * - xbs.out_mid
     - 1.984
     - 1.959
     - 2.401
     - 1.673
     - 1.653
     - 2.034
     - 1.661
     - 1.636
     - 2.129
     - 2.301
     - 2.270
     - 2.769
   * - xbs.ref_drain
     - 0.586
     - 0.586
     - 2.402
     - 0.397
     - 0.397
     - 2.034
     - 0.407
     - 0.408
     - 2.131
     - 0.776
     - 0.777
     - 2.771
   * - xbs.vc
     - 1.622
     - 1.622
     - 0.000
     - 1.446
     - 1.447
     - 0.000
     - 1.440
     - 1.440
     - 0.000
     - 1.794
     - 1.794
     - 0.000
   * - xbs.vc_ref
     - 1.654
     - 1.654
     - 3.300
     - 1.480
     - 1.480
     - 3.000
     - 1.497
     - 1.497
     - 3.000
     - 1.825
     - 1.825
     - 3.600
   * - xbs.vc_ref_foot
     - 0.075
     - 0.075
     - 2.349
     - 0.044
     - 0.044
     - 1.990
     - 0.075
     - 0.075
     - 2.091
     - 0.110
     - 0.110
     - 2.710
   * - xbs.vc_ref_tail
     - 0.682
     - 0.682
     - 2.349
     - 0.505
     - 0.505
     - 1.990
     - 0.561
     - 0.561
     - 2.091
     - 0.857
     - 0.857
     - 2.710
   * - xbs.vc_rep_foot
     - 0.073
     - 0.073
     - -0.000
     - 0.042
     - 0.042
     - 0.000
     - 0.071
     - 0.071
     - -0.000
     - 0.108
     - 0.108
     - -0.000
   * - xbs.vc_rep_tail
     - 0.667
     - 0.667
     - -0.000
     - 0.488
     - 0.488
     - -0.000
     - 0.529
     - 0.529
     - -0.000
     - 0.843
     - 0.843
     - 0.000
   * - xbs.vc_sense
     - 2.851
     - 2.851
     - -0.000
     - 2.692
     - 2.692
     - -0.000
     - 2.686
     - 2.686
     - -0.000
     - 3.007
     - 3.007
     - 0.000
   * - xbs.vc_sink
     - 0.072
     - 0.072
     - 0.000
     - 0.054
     - 0.054
     - 0.000
     - 0.084
     - 0.084
     - 0.000
     - 0.090
     - 0.090
     - 0.000
   * - xbs.vg
     - 1.065
     - 1.064
     - 0.000
     - 1.123
     - 1.122
     - 0.000
     - 1.140
     - 1.139
     - 0.000
     - 1.007
     - 1.005
     - 0.000
   * - xbs.vg_ref
     - 1.065
     - 1.064
     - 0.000
     - 1.123
     - 1.122
     - 0.000
     - 1.140
     - 1.138
     - 0.000
     - 1.007
     - 1.005
     - 0.000
   * - xbs.vg_sense
     - 2.243
     - 2.241
     - -0.000
     - 2.370
     - 2.368
     - 0.000
     - 2.405
     - 2.402
     - -0.000
     - 2.114
     - 2.111
     - -0.000
   * - xbs.vg_sink
     - 0.099
     - 0.099
     - 0.000
     - 0.084
     - 0.084
     - -0.000
     - 0.131
     - 0.131
     - 0.000
     - 0.109
     - 0.109
     - 0.000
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
   * - xin.core_drain
     - 0.814
     - 0.814
     - -0.000
     - 0.913
     - 0.913
     - 0.000
     - 0.831
     - 0.831
     - -0.000
     - 0.721
     - 0.720
     - -0.000
   * - xin.core_mid
     - 0.827
     - 0.827
     - 2.436
     - 0.926
     - 0.926
     - 2.060
     - 0.852
     - 0.852
     - 2.115
     - 0.734
     - 0.733
     - 2.813
   * - xin.core_off
     - -0.000
     - -0.000
     - 3.300
     - -0.000
     - -0.000
     - 3.000
     - -0.000
     - -0.000
     - 3.000
     - -0.000
     - -0.000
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
     - 2.140
     - 2.137
     - 3.300
     - 2.275
     - 2.273
     - 2.999
     - 2.311
     - 2.308
     - 2.995
     - 2.001
     - 1.997
     - 3.600
   * - xin.en_b
     - 0.000
     - 0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - -0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xin.en_bias_b
     - 0.000
     - 0.000
     - 3.300
     - -0.000
     - 0.000
     - 3.000
     - -0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xin.follow_drain
     - 3.206
     - 3.207
     - 0.000
     - 2.890
     - 2.890
     - 0.000
     - 2.859
     - 2.859
     - 0.001
     - 3.516
     - 3.517
     - 0.000
   * - xin.nor_mid
     - 3.300
     - 3.300
     - 3.300
     - 3.000
     - 3.000
     - 3.000
     - 3.000
     - 3.000
     - 3.000
     - 3.600
     - 3.600
     - 3.600
   * - xin.shift
     - 2.938
     - 2.941
     - 3.300
     - 2.618
     - 2.620
     - 3.000
     - 2.614
     - 2.616
     - 3.000
     - 3.261
     - 3.264
     - 3.600
   * - xin.sleep_cut
     - 1.005
     - 1.007
     - -0.000
     - 0.943
     - 0.944
     - -0.000
     - 0.893
     - 0.895
     - -0.000
     - 1.067
     - 1.069
     - -0.000
   * - xin.sleep_on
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
   * - xin.tail
     - 1.081
     - 1.082
     - 1.534
     - 1.014
     - 1.015
     - 1.416
     - 1.009
     - 1.010
     - 1.520
     - 1.147
     - 1.148
     - 1.647
   * - xin.tail_gate
     - 1.027
     - 1.026
     - 0.000
     - 1.080
     - 1.079
     - 0.000
     - 1.112
     - 1.110
     - 0.001
     - 0.972
     - 0.970
     - 0.000
   * - xms.bias_degen
     - 0.594
     - 0.594
     - 0.000
     - 0.500
     - 0.500
     - -0.000
     - 0.494
     - 0.495
     - 0.000
     - 0.682
     - 0.682
     - 0.000
   * - xms.bias_gate
     - 2.191
     - 2.191
     - 2.717
     - 1.864
     - 1.864
     - 2.285
     - 1.910
     - 1.910
     - 2.444
     - 2.509
     - 2.509
     - 3.145
   * - xms.bias_low
     - 0.051
     - 0.051
     - 2.716
     - 0.034
     - 0.034
     - 2.284
     - 0.056
     - 0.056
     - 2.443
     - 0.070
     - 0.070
     - 3.144
   * - xms.cascode
     - 1.738
     - 1.738
     - 0.000
     - 1.607
     - 1.607
     - -0.000
     - 1.668
     - 1.668
     - 0.000
     - 1.862
     - 1.862
     - -0.000
   * - xms.cascode_240
     - 1.738
     - 1.738
     - 0.000
     - 1.607
     - 1.607
     - 0.000
     - 1.668
     - 1.668
     - 0.000
     - 1.862
     - 1.862
     - 0.000
   * - xms.cascode_near
     - 1.738
     - 1.738
     - 0.000
     - 1.607
     - 1.607
     - 0.000
     - 1.668
     - 1.668
     - 0.000
     - 1.862
     - 1.862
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
     - 2.725
     - 2.725
     - 0.001
     - 2.672
     - 2.672
     - 0.001
     - 2.676
     - 2.676
     - 0.002
     - 2.769
     - 2.769
     - 0.002
   * - xms.cascode_sink
     - 0.007
     - 0.007
     - 0.000
     - 0.007
     - 0.007
     - 0.000
     - 0.009
     - 0.009
     - 0.000
     - 0.007
     - 0.007
     - 0.000
   * - xms.diode_degen
     - 0.598
     - 0.598
     - 2.423
     - 0.506
     - 0.506
     - 2.052
     - 0.526
     - 0.526
     - 2.137
     - 0.691
     - 0.691
     - 2.794
   * - xms.diode_foot
     - 0.081
     - 0.081
     - 2.423
     - 0.055
     - 0.055
     - 2.052
     - 0.087
     - 0.087
     - 2.137
     - 0.109
     - 0.109
     - 2.794
   * - xms.drain_80
     - 0.566
     - 0.567
     - -0.000
     - 0.423
     - 0.424
     - 0.000
     - 0.391
     - 0.392
     - -0.000
     - 0.714
     - 0.715
     - 0.000
   * - xms.drain_240
     - 0.566
     - 0.567
     - 0.000
     - 0.423
     - 0.424
     - -0.000
     - 0.392
     - 0.392
     - -0.000
     - 0.714
     - 0.715
     - 0.000
   * - xms.en_b
     - -0.000
     - 0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - -0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xms.enable
     - 3.300
     - 3.300
     - -0.000
     - 3.000
     - 3.000
     - -0.000
     - 3.000
     - 3.000
     - -0.000
     - 3.600
     - 3.600
     - -0.000
   * - xms.gate
     - 1.066
     - 1.065
     - 0.000
     - 1.121
     - 1.120
     - -0.000
     - 1.139
     - 1.138
     - 0.000
     - 1.009
     - 1.007
     - 0.000
   * - xms.gate_240
     - 1.066
     - 1.065
     - 0.000
     - 1.121
     - 1.120
     - -0.000
     - 1.139
     - 1.138
     - 0.000
     - 1.009
     - 1.007
     - 0.000
   * - xms.gate_near
     - 1.066
     - 1.065
     - -0.000
     - 1.121
     - 1.120
     - -0.000
     - 1.139
     - 1.137
     - -0.000
     - 1.009
     - 1.007
     - -0.000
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
     - 2.049
     - 2.047
     - -0.000
     - 2.189
     - 2.187
     - -0.000
     - 2.159
     - 2.157
     - -0.000
     - 1.907
     - 1.905
     - -0.000
   * - xms.mirror_sink
     - 0.017
     - 0.017
     - 0.000
     - 0.015
     - 0.015
     - 0.000
     - 0.024
     - 0.024
     - 0.000
     - 0.019
     - 0.019
     - 0.000
   * - xms.nand_mid
     - 0.000
     - -0.000
     - 2.412
     - 0.000
     - -0.000
     - 2.046
     - -0.000
     - 0.000
     - 2.139
     - 0.000
     - -0.000
     - 2.779
   * - xms.push_sense
     - 2.269
     - 2.269
     - 3.300
     - 1.864
     - 1.864
     - 3.000
     - 1.909
     - 1.909
     - 3.000
     - 2.677
     - 2.677
     - 3.600
   * - xms.range_b
     - 0.000
     - -0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - -0.000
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
     - 0.000
     - 3.000
     - 3.000
     - 0.000
     - 3.600
     - 3.600
     - -0.000
   * - xms.ref_drain
     - 0.519
     - 0.520
     - -0.000
     - 0.416
     - 0.416
     - -0.000
     - 0.411
     - 0.412
     - -0.000
     - 0.632
     - 0.633
     - -0.000
   * - xpd.en_b
     - -0.000
     - 0.000
     - 3.300
     - 0.000
     - 0.000
     - 3.000
     - -0.000
     - 0.000
     - 3.000
     - -0.000
     - 0.000
     - 3.600
   * - xpd.gn
     - 2.956
     - 2.093
     - 3.300
     - 2.623
     - 1.724
     - 3.000
     - 2.667
     - 1.746
     - 3.000
     - 3.281
     - 2.468
     - 3.600
   * - xpd.gp
     - 2.090
     - 2.958
     - 3.300
     - 1.721
     - 2.625
     - 3.000
     - 1.743
     - 2.669
     - 3.000
     - 2.465
     - 3.283
     - 3.600
   * - xpd.sleep_cut
     - 1.217
     - 1.222
     - -0.000
     - 0.936
     - 0.940
     - -0.000
     - 0.806
     - 0.810
     - -0.000
     - 1.498
     - 1.504
     - -0.000
   * - xpd.sleep_on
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
   * - xpd.tail
     - 1.291
     - 1.296
     - 2.479
     - 0.992
     - 0.996
     - 2.094
     - 0.888
     - 0.893
     - 2.190
     - 1.588
     - 1.594
     - 2.863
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
     - 3.098
     - 2.292
     - 3.300
     - 2.801
     - 2.001
     - 3.000
     - 2.804
     - 2.011
     - 3.000
     - 3.395
     - 2.588
     - 3.600
   * - outn
     - 2.487
     - 3.300
     - 3.300
     - 2.195
     - 3.000
     - 3.000
     - 2.201
     - 3.000
     - 3.000
     - 2.784
     - 3.598
     - 3.600
   * - iref_mod
     - 2.738
     - 2.738
     - 3.300
     - 2.572
     - 2.571
     - 3.000
     - 2.504
     - 2.503
     - 3.000
     - 2.895
     - 2.894
     - 3.600
   * - iref_bias
     - 2.243
     - 2.241
     - 3.300
     - 2.370
     - 2.368
     - 3.000
     - 2.405
     - 2.402
     - 3.000
     - 2.114
     - 2.111
     - 3.600
   * - iref_core
     - 2.215
     - 2.212
     - 3.300
     - 2.337
     - 2.335
     - 3.000
     - 2.387
     - 2.384
     - 3.000
     - 2.095
     - 2.091
     - 3.600

Tail currents
-------------

Each tail current is the summed drain current of the devices whose drains are on that tail, in mA, over the same holds.
The devices are: input stage tail (xin.xmsw), pre-driver tail (xpd.xmsw), modulation source, 80-unit output (xms.xmc80), modulation source, 240-unit output (xms.xmc240), bias source output (xbs.xmout_shield).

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
     - 5.206
     - 5.166
     - 0.000
     - 5.067
     - 5.033
     - 0.000
     - 5.099
     - 5.066
     - 0.000
     - 5.344
     - 5.299
     - 0.000
   * - pre-driver tail
     - 12.784
     - 12.701
     - 0.000
     - 12.133
     - 12.066
     - 0.000
     - 12.081
     - 12.015
     - 0.000
     - 13.377
     - 13.279
     - 0.000
   * - modulation source, 80-unit output
     - 8.129
     - 8.077
     - 0.000
     - 8.052
     - 8.006
     - 0.000
     - 7.989
     - 7.941
     - 0.000
     - 8.172
     - 8.117
     - 0.000
   * - modulation source, 240-unit output
     - 24.382
     - 24.230
     - 0.000
     - 24.151
     - 24.015
     - 0.000
     - 23.965
     - 23.821
     - 0.000
     - 24.514
     - 24.349
     - 0.000
   * - bias source output
     - 8.083
     - 8.024
     - 0.001
     - 7.969
     - 7.919
     - 0.001
     - 7.843
     - 7.796
     - 0.001
     - 8.144
     - 8.077
     - 0.001

Device voltages
---------------

Each MOS device's largest gate voltage (the larger of its gate-source and gate-drain voltage) and largest drain-source voltage at ff_hot, with the supply at 3.60 V, in volts.
Awake runs from the start to the enables' 50% fall, and asleep from there to the end of the run, so the wake, the data step and the fall of the enables are included.
A device is flagged when either voltage is above the supply by more than 10 mV, or above 3.3 V on an NMOS shorter than 0.6 um or a PMOS shorter than 0.5 um.
The flag says 'at an edge only' where every hold's median stays within the supply, so the excess comes from the data step or an enable edge.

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
     - 1.848
     - 2.255
     - 1.447
     - 2.137
     - 
   * - xin.xm2
     - NMOS
     - 0.45
     - 1.466
     - 2.146
     - 1.847
     - 2.166
     - 
   * - xin.xmtail
     - NMOS
     - 0.5
     - 1.367
     - 1.974
     - 0.971
     - 1.075
     - 
   * - xin.xmsw
     - NMOS
     - 0.6
     - 2.667
     - 1.899
     - 2.550
     - 1.650
     - 
   * - xin.xmtail_clamp
     - NMOS
     - 0.6
     - 3.654
     - 1.974
     - 3.608
     - 1.075
     - above the supply at an edge only
   * - xin.xmen_n
     - NMOS
     - 0.6
     - 3.611
     - 3.654
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xin.xmen_p
     - PMOS
     - 0.5
     - 3.611
     - 3.648
     - 3.600
     - 3.625
     - above the supply at an edge only
   * - xin.xmsw_n
     - NMOS
     - 0.6
     - 3.654
     - 3.609
     - 3.626
     - 3.623
     - above the supply at an edge only
   * - xin.xmsw_p
     - PMOS
     - 0.5
     - 3.653
     - 3.628
     - 3.626
     - 3.600
     - above the supply at an edge only
   * - xin.xmnor1
     - NMOS
     - 0.6
     - 3.655
     - 3.652
     - 3.603
     - 3.603
     - above the supply at an edge only
   * - xin.xmnor2
     - NMOS
     - 0.6
     - 3.655
     - 3.652
     - 3.603
     - 3.603
     - above the supply at an edge only
   * - xin.xmnor3
     - PMOS
     - 0.5
     - 3.600
     - 0.576
     - 3.602
     - 0.696
     - 
   * - xin.xmnor4
     - PMOS
     - 0.5
     - 3.655
     - 3.655
     - 3.603
     - 3.246
     - above the supply at an edge only
   * - xin.xmbias_n
     - NMOS
     - 0.6
     - 3.600
     - 3.667
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xin.xmbias_p
     - PMOS
     - 0.5
     - 3.600
     - 3.663
     - 3.600
     - 3.648
     - above the supply at an edge only
   * - xin.xmnor_keep
     - PMOS
     - 0.5
     - 3.663
     - 0.576
     - 3.648
     - 0.696
     - above the supply at an edge only
   * - xin.xminv1
     - NMOS
     - 0.6
     - 3.652
     - 3.604
     - 3.621
     - 3.620
     - above the supply at an edge only
   * - xin.xminv2
     - PMOS
     - 0.5
     - 3.655
     - 3.619
     - 3.622
     - 3.600
     - above the supply at an edge only
   * - xin.xmpin
     - PMOS
     - 0.5
     - 3.432
     - 0.114
     - 2.108
     - 1.931
     - 
   * - xin.xmpreset
     - PMOS
     - 0.5
     - 3.655
     - 1.604
     - 3.600
     - 2.080
     - above the supply at an edge only
   * - xin.xmcore_level
     - NMOS
     - 0.45
     - 2.313
     - 2.313
     - 1.483
     - 1.483
     - 
   * - xin.xmcore_casc
     - NMOS
     - 0.6
     - 3.011
     - 3.323
     - 2.883
     - 2.818
     - 
   * - xin.xmcore
     - NMOS
     - 0.5
     - 1.676
     - 2.049
     - 0.981
     - 0.748
     - 
   * - xin.xmcore_clamp
     - NMOS
     - 0.6
     - 3.652
     - 2.049
     - 3.603
     - 0.748
     - above the supply at an edge only
   * - xin.xmfollow
     - NMOS
     - 0.6
     - 3.606
     - 2.552
     - 3.600
     - 2.643
     - 
   * - xin.xmfsw
     - PMOS
     - 0.5
     - 3.655
     - 3.610
     - 3.622
     - 3.600
     - above the supply at an edge only
   * - xin.xmfbias
     - NMOS
     - 0.5
     - 1.676
     - 1.676
     - 0.981
     - 0.981
     - 
   * - xin.xmoff
     - NMOS
     - 0.6
     - 3.652
     - 1.676
     - 3.603
     - 0.981
     - above the supply at an edge only
   * - xpd.xm1
     - NMOS
     - 0.45
     - 2.306
     - 2.481
     - 1.768
     - 0.996
     - 
   * - xpd.xm2
     - NMOS
     - 0.45
     - 2.406
     - 1.951
     - 1.781
     - 2.231
     - 
   * - xpd.xmhp
     - NMOS
     - 0.45
     - 2.306
     - 1.693
     - 1.768
     - 1.942
     - 
   * - xpd.xmhn
     - NMOS
     - 0.45
     - 2.406
     - 1.946
     - 1.483
     - 1.009
     - 
   * - xpd.xmen_n
     - NMOS
     - 0.6
     - 3.617
     - 3.726
     - 3.606
     - 3.606
     - above the supply at an edge only
   * - xpd.xmen_p
     - PMOS
     - 0.5
     - 3.617
     - 3.680
     - 3.606
     - 3.648
     - above the supply at an edge only
   * - xpd.xmsw_n
     - NMOS
     - 0.6
     - 3.726
     - 3.629
     - 3.653
     - 3.649
     - above the supply at an edge only
   * - xpd.xmsw_p
     - PMOS
     - 0.5
     - 3.716
     - 3.691
     - 3.653
     - 3.600
     - above the supply at an edge only
   * - xpd.xmsw
     - NMOS
     - 0.6
     - 3.094
     - 3.183
     - 2.866
     - 2.866
     - 
   * - xpd.xmtail
     - NMOS
     - 0.5
     - 1.987
     - 2.510
     - 0.981
     - 1.521
     - 
   * - xpd.xmtail_clamp
     - NMOS
     - 0.6
     - 3.726
     - 2.510
     - 3.615
     - 1.521
     - above the supply at an edge only
   * - xpd.xpp
     - PMOS
     - 0.4
     - 1.888
     - 1.665
     - 0.815
     - 0.898
     - 
   * - xpd.xpn
     - PMOS
     - 0.4
     - 1.810
     - 1.571
     - 1.261
     - 1.324
     - 
   * - xos.xmp80
     - NMOS
     - 0.45
     - 1.800
     - 1.738
     - 1.795
     - 1.513
     - 
   * - xos.xmn80
     - NMOS
     - 0.45
     - 1.786
     - 1.989
     - 1.324
     - 1.896
     - 
   * - xos.xmp240
     - NMOS
     - 0.45
     - 1.804
     - 1.735
     - 1.820
     - 1.768
     - 
   * - xos.xmn240
     - NMOS
     - 0.45
     - 1.827
     - 2.000
     - 1.324
     - 1.957
     - 
   * - xms.xmen_n
     - NMOS
     - 0.6
     - 3.602
     - 3.661
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xms.xmen_p
     - PMOS
     - 0.5
     - 3.602
     - 3.679
     - 3.600
     - 3.645
     - above the supply at an edge only
   * - xms.xmon_n
     - NMOS
     - 0.6
     - 3.672
     - 3.631
     - 3.644
     - 3.660
     - above the supply at an edge only
   * - xms.xmon_p
     - PMOS
     - 0.5
     - 3.679
     - 3.646
     - 3.645
     - 3.603
     - above the supply at an edge only
   * - xms.xmrb_n1
     - NMOS
     - 0.6
     - 3.608
     - 2.208
     - 3.658
     - 0.922
     - above the supply at an edge only
   * - xms.xmrb_n2
     - NMOS
     - 0.6
     - 3.631
     - 3.117
     - 3.660
     - 2.782
     - above the supply at an edge only
   * - xms.xmrb_p1
     - PMOS
     - 0.5
     - 3.608
     - 3.608
     - 3.656
     - 3.656
     - above the supply at an edge only
   * - xms.xmrb_p2
     - PMOS
     - 0.5
     - 3.646
     - 3.608
     - 3.659
     - 3.656
     - above the supply at an edge only
   * - xms.xmhi_n
     - NMOS
     - 0.6
     - 3.629
     - 3.607
     - 3.637
     - 3.626
     - above the supply at an edge only
   * - xms.xmhi_p
     - PMOS
     - 0.5
     - 3.628
     - 3.648
     - 3.656
     - 3.601
     - above the supply at an edge only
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
     - 3.643
     - 3.646
     - 3.660
     - 3.600
     - above the supply at an edge only
   * - xms.xmlup
     - PMOS
     - 0.5
     - 3.646
     - 1.769
     - 3.603
     - 1.812
     - above the supply at an edge only
   * - xms.xmpass
     - PMOS
     - 0.5
     - 3.617
     - 3.619
     - 3.603
     - 3.601
     - above the supply at an edge only
   * - xms.xmpre
     - NMOS
     - 0.6
     - 3.661
     - 2.008
     - 3.603
     - 1.924
     - above the supply at an edge only
   * - xms.xmrc
     - NMOS
     - 0.6
     - 3.607
     - 1.457
     - 3.600
     - 1.291
     - 
   * - xms.xmref
     - NMOS
     - 1
     - 1.114
     - 1.023
     - 1.012
     - 0.634
     - 
   * - xms.xmref_dummy
     - NMOS
     - 1
     - 1.023
     - 0.000
     - 0.634
     - 0.000
     - 
   * - xms.xmfol
     - NMOS
     - 0.6
     - 3.616
     - 3.693
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xms.xmfload
     - PMOS
     - 1
     - 1.769
     - 2.292
     - 1.812
     - 0.945
     - 
   * - xms.xmpup
     - PMOS
     - 0.5
     - 3.646
     - 2.292
     - 3.603
     - 0.945
     - above the supply at an edge only
   * - xms.xmpush
     - PMOS
     - 0.5
     - 3.693
     - 3.604
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xms.xmfsink
     - NMOS
     - 0.5
     - 1.575
     - 1.023
     - 0.994
     - 0.989
     - 
   * - xms.xmfcut
     - NMOS
     - 0.6
     - 3.631
     - 0.177
     - 3.660
     - 0.113
     - above the supply at an edge only
   * - xms.xmfclamp
     - NMOS
     - 0.6
     - 3.661
     - 0.177
     - 3.600
     - 0.113
     - above the supply at an edge only
   * - xms.xmgoff
     - NMOS
     - 0.6
     - 3.661
     - 1.012
     - 3.600
     - 1.008
     - above the supply at an edge only
   * - xms.xmg240off
     - NMOS
     - 0.6
     - 3.661
     - 1.031
     - 3.600
     - 1.008
     - above the supply at an edge only
   * - xms.xmhold240
     - NMOS
     - 4
     - 1.031
     - 0.000
     - 1.008
     - 0.000
     - 
   * - xms.xmhold80
     - NMOS
     - 4
     - 1.012
     - 0.000
     - 1.008
     - 0.000
     - 
   * - xms.xmhold_c240
     - NMOS
     - 4
     - 1.966
     - 0.000
     - 1.863
     - 0.000
     - 
   * - xms.xmhold_c
     - NMOS
     - 4
     - 1.969
     - 0.000
     - 1.867
     - 0.000
     - 
   * - xms.xmbcut
     - NMOS
     - 0.6
     - 3.633
     - 3.648
     - 3.660
     - 3.151
     - above the supply at an edge only
   * - xms.xmbp
     - PMOS
     - 1
     - 1.093
     - 1.093
     - 1.116
     - 1.116
     - 
   * - xms.xmd
     - NMOS
     - 0.5
     - 1.414
     - 1.414
     - 1.049
     - 1.049
     - 
   * - xms.xmdcut
     - NMOS
     - 0.6
     - 3.631
     - 3.085
     - 3.660
     - 2.797
     - above the supply at an edge only
   * - xms.xmbo
     - PMOS
     - 1
     - 3.622
     - 3.670
     - 3.150
     - 3.599
     - above the supply at an edge only
   * - xms.xmcr
     - NMOS
     - 0.45
     - 1.221
     - 2.345
     - 1.182
     - 2.089
     - 
   * - xms.xmcpre
     - NMOS
     - 0.6
     - 3.661
     - 3.057
     - 3.600
     - 2.774
     - above the supply at an edge only
   * - xms.xmcfol
     - NMOS
     - 0.6
     - 3.670
     - 3.665
     - 3.599
     - 3.600
     - above the supply at an edge only
   * - xms.xmcsink
     - NMOS
     - 0.5
     - 1.674
     - 1.971
     - 1.052
     - 1.856
     - 
   * - xms.xmccut
     - NMOS
     - 0.6
     - 3.632
     - 0.183
     - 3.660
     - 0.096
     - above the supply at an edge only
   * - xms.xmcclamp
     - NMOS
     - 0.6
     - 3.661
     - 0.183
     - 3.600
     - 0.096
     - above the supply at an edge only
   * - xms.xmcoff
     - NMOS
     - 0.6
     - 3.661
     - 1.969
     - 3.600
     - 1.867
     - above the supply at an edge only
   * - xms.xmrs_n
     - NMOS
     - 0.6
     - 3.620
     - 0.274
     - 2.786
     - 0.664
     - above the supply at an edge only
   * - xms.xmrs_p
     - PMOS
     - 0.5
     - 3.676
     - 0.274
     - 3.600
     - 0.664
     - above the supply at an edge only
   * - xms.xmroff
     - NMOS
     - 0.6
     - 3.633
     - 1.966
     - 3.600
     - 1.863
     - above the supply at an edge only
   * - xms.xmo80
     - NMOS
     - 1
     - 1.012
     - 0.801
     - 1.008
     - 0.720
     - 
   * - xms.xmc80
     - NMOS
     - 0.45
     - 3.023
     - 3.010
     - 2.867
     - 2.867
     - 
   * - xms.xmo240
     - NMOS
     - 1
     - 1.031
     - 0.787
     - 1.008
     - 0.717
     - 
   * - xms.xmc240
     - NMOS
     - 0.45
     - 2.988
     - 3.019
     - 2.871
     - 2.871
     - 
   * - xms.xmd80
     - NMOS
     - 0.6
     - 3.661
     - 0.801
     - 3.643
     - 0.720
     - above the supply at an edge only
   * - xms.xmd240
     - NMOS
     - 0.6
     - 3.661
     - 0.787
     - 3.641
     - 0.717
     - above the supply at an edge only
   * - xbs.xmen_n
     - NMOS
     - 0.6
     - 3.632
     - 3.661
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xbs.xmen_p
     - PMOS
     - 0.5
     - 3.632
     - 3.673
     - 3.600
     - 3.643
     - above the supply at an edge only
   * - xbs.xmref
     - NMOS
     - 1
     - 2.985
     - 3.050
     - 2.775
     - 2.775
     - 
   * - xbs.xmref_casc
     - NMOS
     - 0.6
     - 1.363
     - 2.289
     - 1.350
     - 1.309
     - 
   * - xbs.xmout
     - NMOS
     - 1
     - 1.010
     - 0.845
     - 1.010
     - 0.762
     - 
   * - xbs.xmout_casc
     - NMOS
     - 0.6
     - 2.967
     - 3.073
     - 2.773
     - 2.773
     - 
   * - xbs.xmout_shield
     - NMOS
     - 0.6
     - 1.333
     - 1.110
     - 1.348
     - 1.069
     - 
   * - xbs.xmout_clamp
     - NMOS
     - 0.6
     - 3.661
     - 0.845
     - 3.626
     - 0.762
     - above the supply at an edge only
   * - xbs.xmvg_pass
     - PMOS
     - 0.5
     - 3.652
     - 3.628
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xbs.xmvg_sense_off
     - NMOS
     - 0.6
     - 3.661
     - 3.094
     - 3.600
     - 2.347
     - above the supply at an edge only
   * - xbs.xmvg_follow
     - NMOS
     - 0.6
     - 3.632
     - 3.609
     - 3.604
     - 3.600
     - above the supply at an edge only
   * - xbs.xmvg_sink
     - NMOS
     - 0.5
     - 1.484
     - 1.347
     - 0.950
     - 0.954
     - 
   * - xbs.xmvg_cut
     - NMOS
     - 0.6
     - 3.606
     - 0.192
     - 1.202
     - 1.126
     - 
   * - xbs.xmvg_clamp
     - NMOS
     - 0.6
     - 3.661
     - 0.192
     - 3.600
     - 1.126
     - above the supply at an edge only
   * - xbs.xmvg_ref_off
     - NMOS
     - 0.6
     - 3.661
     - 1.492
     - 3.600
     - 1.254
     - above the supply at an edge only
   * - xbs.xmvg_off
     - NMOS
     - 0.6
     - 3.661
     - 1.010
     - 3.600
     - 1.010
     - above the supply at an edge only
   * - xbs.xmbias_p
     - PMOS
     - 1
     - 1.149
     - 1.149
     - 1.149
     - 1.149
     - 
   * - xbs.xmvc_ref_up
     - PMOS
     - 0.5
     - 3.600
     - 1.793
     - 3.600
     - 1.758
     - 
   * - xbs.xmvc_ref
     - NMOS
     - 1
     - 1.225
     - 1.225
     - 1.133
     - 1.133
     - 
   * - xbs.xmvc_ref_cut
     - NMOS
     - 0.6
     - 3.600
     - 3.044
     - 2.713
     - 2.713
     - 
   * - xbs.xmvc_load
     - PMOS
     - 1
     - 3.618
     - 3.673
     - 3.600
     - 3.643
     - above the supply at an edge only
   * - xbs.xmvc_rep
     - NMOS
     - 1
     - 1.412
     - 2.278
     - 1.329
     - 2.182
     - 
   * - xbs.xmvc_rep_cut
     - NMOS
     - 0.6
     - 3.608
     - 0.183
     - 1.204
     - 0.748
     - 
   * - xbs.xmvc_rep_clamp
     - NMOS
     - 0.6
     - 3.661
     - 0.913
     - 3.623
     - 0.870
     - above the supply at an edge only
   * - xbs.xmvc_sense_off
     - NMOS
     - 0.6
     - 3.661
     - 3.148
     - 3.631
     - 3.014
     - above the supply at an edge only
   * - xbs.xmvc_follow
     - NMOS
     - 0.6
     - 3.673
     - 3.609
     - 3.643
     - 3.600
     - above the supply at an edge only
   * - xbs.xmvc_sink
     - NMOS
     - 0.5
     - 1.674
     - 1.808
     - 0.988
     - 1.808
     - 
   * - xbs.xmvc_cut
     - NMOS
     - 0.6
     - 3.601
     - 0.365
     - 1.759
     - 1.759
     - 
   * - xbs.xmvc_off
     - NMOS
     - 0.6
     - 3.661
     - 1.888
     - 3.600
     - 1.807
     - above the supply at an edge only
