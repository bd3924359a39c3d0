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
     - 3.199
     - 2.096
     - 3.300
     - 2.889
     - 1.726
     - 3.000
     - 2.903
     - 1.749
     - 3.000
     - 3.504
     - 2.472
     - 3.600
   * - gate_p
     - 2.096
     - 3.199
     - 3.300
     - 1.726
     - 2.889
     - 3.000
     - 1.749
     - 2.903
     - 3.000
     - 2.472
     - 3.504
     - 3.600
   * - pre_n
     - 2.940
     - 1.922
     - 3.300
     - 2.622
     - 1.535
     - 3.000
     - 2.609
     - 1.526
     - 3.000
     - 3.254
     - 2.320
     - 3.600
   * - pre_p
     - 1.922
     - 2.940
     - 3.300
     - 1.535
     - 2.622
     - 3.000
     - 1.526
     - 2.609
     - 3.000
     - 2.320
     - 3.254
     - 3.600
   * - tail_80
     - 1.436
     - 1.422
     - 2.480
     - 1.137
     - 1.127
     - 2.095
     - 1.027
     - 1.013
     - 2.191
     - 1.732
     - 1.714
     - 2.864
   * - tail_240
     - 1.436
     - 1.422
     - 2.484
     - 1.137
     - 1.127
     - 2.098
     - 1.027
     - 1.013
     - 2.195
     - 1.732
     - 1.714
     - 2.868
   * - vbias
     - 1.024
     - 1.024
     - 0.000
     - 1.078
     - 1.078
     - 0.000
     - 1.109
     - 1.109
     - 0.000
     - 0.968
     - 0.968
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
     - 0.000
     - 0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xbs.out_drain
     - 0.558
     - 0.557
     - -0.000
     - 0.362
     - 0.362
     - -0.000
     - 0.358
     - 0.357
     - -0.000
     - 0.756
     - 0.755
     - -0.000
   * - xbs.out_mid
     - 1.986
     - 1.960
     - 2.401
     - 1.675
     - 1.653
     - 2.034
     - 1.663
     - 1.638
     - 2.129
     - 2.304
     - 2.272
     - 2.770
   * - xbs.ref_drain
     - 0.587
     - 0.587
     - 2.402
     - 0.398
     - 0.398
     - 2.034
     - 0.409
     - 0.409
     - 2.131
     - 0.778
     - 0.778
     - 2.772
   * - xbs.vc
     - 1.622
     - 1.622
     - 0.000
     - 1.447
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
     - 1.991
     - 0.561
     - 0.561
     - 2.092
     - 0.857
     - 0.857
     - 2.710
   * - xbs.vc_rep_foot
     - 0.073
     - 0.073
     - -0.000
     - 0.042
     - 0.042
     - -0.000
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
     - -0.000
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
     - 1.062
     - 1.062
     - 0.000
     - 1.121
     - 1.121
     - 0.000
     - 1.137
     - 1.137
     - 0.000
     - 1.003
     - 1.003
     - 0.000
   * - xbs.vg_ref
     - 1.062
     - 1.062
     - 0.000
     - 1.121
     - 1.121
     - 0.000
     - 1.137
     - 1.137
     - 0.000
     - 1.003
     - 1.003
     - 0.000
   * - xbs.vg_sense
     - 2.239
     - 2.239
     - 0.000
     - 2.367
     - 2.367
     - -0.000
     - 2.400
     - 2.400
     - 0.000
     - 2.109
     - 2.109
     - 0.000
   * - xbs.vg_sink
     - 0.099
     - 0.099
     - 0.000
     - 0.084
     - 0.084
     - 0.000
     - 0.131
     - 0.131
     - 0.000
     - 0.108
     - 0.108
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
     - -0.000
     - 0.831
     - 0.831
     - -0.000
     - 0.720
     - 0.720
     - -0.000
   * - xin.core_mid
     - 0.826
     - 0.826
     - 2.436
     - 0.926
     - 0.926
     - 2.060
     - 0.851
     - 0.851
     - 2.116
     - 0.732
     - 0.732
     - 2.813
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
     - 2.135
     - 2.135
     - 3.300
     - 2.271
     - 2.271
     - 2.999
     - 2.306
     - 2.306
     - 2.996
     - 1.994
     - 1.994
     - 3.600
   * - xin.en_b
     - 0.000
     - 0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xin.en_bias_b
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
   * - xin.follow_drain
     - 3.207
     - 3.207
     - 0.000
     - 2.891
     - 2.891
     - 0.000
     - 2.860
     - 2.860
     - 0.000
     - 3.517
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
     - 2.944
     - 2.944
     - 3.300
     - 2.622
     - 2.622
     - 3.000
     - 2.619
     - 2.619
     - 3.000
     - 3.266
     - 3.266
     - 3.600
   * - xin.sleep_cut
     - 1.008
     - 1.008
     - -0.000
     - 0.945
     - 0.945
     - -0.000
     - 0.897
     - 0.897
     - -0.000
     - 1.071
     - 1.071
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
     - 1.083
     - 1.083
     - 1.534
     - 1.016
     - 1.016
     - 1.416
     - 1.011
     - 1.011
     - 1.520
     - 1.150
     - 1.150
     - 1.647
   * - xms.bias_degen
     - 0.594
     - 0.594
     - -0.000
     - 0.500
     - 0.500
     - -0.000
     - 0.495
     - 0.495
     - -0.000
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
     - 2.717
     - 0.034
     - 0.034
     - 2.285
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
     - 0.000
     - 1.668
     - 1.668
     - 0.000
     - 1.862
     - 1.862
     - 0.000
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
     - -0.000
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
     - 0.568
     - 0.568
     - 0.000
     - 0.425
     - 0.425
     - -0.000
     - 0.395
     - 0.394
     - 0.000
     - 0.717
     - 0.716
     - 0.000
   * - xms.drain_240
     - 0.568
     - 0.568
     - -0.000
     - 0.425
     - 0.425
     - -0.000
     - 0.395
     - 0.394
     - -0.000
     - 0.717
     - 0.716
     - 0.000
   * - xms.en_b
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
   * - xms.enable
     - 3.300
     - 3.300
     - -0.000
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
     - 1.064
     - 1.064
     - 0.000
     - 1.119
     - 1.119
     - -0.000
     - 1.136
     - 1.136
     - 0.000
     - 1.006
     - 1.006
     - 0.000
   * - xms.gate_240
     - 1.064
     - 1.064
     - 0.000
     - 1.119
     - 1.119
     - 0.000
     - 1.136
     - 1.136
     - 0.000
     - 1.006
     - 1.006
     - 0.000
   * - xms.gate_near
     - 1.064
     - 1.064
     - 0.000
     - 1.119
     - 1.119
     - -0.000
     - 1.136
     - 1.136
     - -0.000
     - 1.006
     - 1.006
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
     - 2.046
     - 2.046
     - -0.000
     - 2.186
     - 2.186
     - 0.000
     - 2.155
     - 2.155
     - 0.000
     - 1.903
     - 1.903
     - 0.000
   * - xms.mirror_sink
     - 0.017
     - 0.017
     - -0.000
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
     - 2.047
     - 0.000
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
     - 2.678
     - 2.678
     - 3.600
   * - xms.range_b
     - 0.000
     - -0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - -0.000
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
     - 0.521
     - 0.521
     - 0.000
     - 0.417
     - 0.417
     - 0.000
     - 0.413
     - 0.413
     - 0.000
     - 0.634
     - 0.634
     - 0.000
   * - xpd.en_b
     - 0.000
     - -0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xpd.gn
     - 2.960
     - 2.096
     - 3.300
     - 2.626
     - 1.726
     - 3.000
     - 2.671
     - 1.749
     - 3.000
     - 3.285
     - 2.472
     - 3.600
   * - xpd.gp
     - 2.096
     - 2.960
     - 3.300
     - 1.726
     - 2.626
     - 3.000
     - 1.749
     - 2.671
     - 3.000
     - 2.472
     - 3.285
     - 3.600
   * - xpd.sleep_cut
     - 1.226
     - 1.226
     - -0.000
     - 0.943
     - 0.943
     - -0.000
     - 0.815
     - 0.815
     - -0.000
     - 1.510
     - 1.510
     - 0.000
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
     - 1.300
     - 1.300
     - 2.479
     - 0.999
     - 0.999
     - 2.094
     - 0.898
     - 0.898
     - 2.190
     - 1.599
     - 1.599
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
     - 3.101
     - 2.297
     - 3.300
     - 2.803
     - 2.005
     - 3.000
     - 2.806
     - 2.017
     - 3.000
     - 3.399
     - 2.595
     - 3.600
   * - outn
     - 2.496
     - 3.300
     - 3.300
     - 2.203
     - 3.000
     - 3.000
     - 2.210
     - 3.000
     - 3.000
     - 2.794
     - 3.598
     - 3.600
   * - iref_mod
     - 2.737
     - 2.737
     - 3.300
     - 2.571
     - 2.571
     - 3.000
     - 2.503
     - 2.503
     - 3.000
     - 2.894
     - 2.894
     - 3.600
   * - iref_bias
     - 2.239
     - 2.239
     - 3.300
     - 2.367
     - 2.367
     - 3.000
     - 2.400
     - 2.400
     - 3.000
     - 2.109
     - 2.109
     - 3.600
   * - iref_core
     - 2.210
     - 2.210
     - 3.300
     - 2.333
     - 2.333
     - 3.000
     - 2.381
     - 2.381
     - 3.000
     - 2.087
     - 2.087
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
     - 5.133
     - 5.133
     - 0.000
     - 5.010
     - 5.010
     - 0.000
     - 5.031
     - 5.031
     - 0.000
     - 5.255
     - 5.255
     - 0.000
   * - pre-driver tail
     - 12.632
     - 12.632
     - 0.000
     - 12.020
     - 12.020
     - 0.000
     - 11.947
     - 11.947
     - 0.000
     - 13.185
     - 13.185
     - 0.000
   * - modulation source, 80-unit output
     - 8.036
     - 8.035
     - 0.000
     - 7.975
     - 7.974
     - 0.000
     - 7.898
     - 7.895
     - 0.000
     - 8.065
     - 8.065
     - 0.000
   * - modulation source, 240-unit output
     - 24.107
     - 24.105
     - 0.000
     - 23.924
     - 23.922
     - 0.000
     - 23.695
     - 23.686
     - 0.000
     - 24.196
     - 24.195
     - 0.000
   * - bias source output
     - 7.976
     - 7.975
     - 0.001
     - 7.886
     - 7.885
     - 0.001
     - 7.751
     - 7.749
     - 0.001
     - 8.014
     - 8.013
     - 0.001

Device voltages
---------------

Each MOS device's largest gate voltage (the larger of its gate-source and gate-drain voltage) and largest drain-source voltage at ff_hot, with the supply at 3.60 V, in volts.
Awake runs from the start to the enables' 50% fall, and asleep from there to the end of the run, so the data step and the fall of the enables are included.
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
     - 1.445
     - 2.158
     - 1.445
     - 2.125
     - 
   * - xin.xm2
     - NMOS
     - 0.45
     - 1.462
     - 2.124
     - 1.835
     - 2.154
     - 
   * - xin.xmtail
     - NMOS
     - 0.5
     - 0.971
     - 1.072
     - 0.973
     - 1.076
     - 
   * - xin.xmsw
     - NMOS
     - 0.6
     - 2.548
     - 0.079
     - 2.550
     - 1.650
     - 
   * - xin.xmtail_clamp
     - NMOS
     - 0.6
     - 1.118
     - 1.072
     - 3.611
     - 1.076
     - above the supply at an edge only
   * - xin.xmen_n
     - NMOS
     - 0.6
     - 3.613
     - 0.046
     - 3.600
     - 3.600
     - above the supply at an edge only
   * - xin.xmen_p
     - PMOS
     - 0.5
     - 3.613
     - 3.646
     - 3.600
     - 3.639
     - above the supply at an edge only
   * - xin.xmsw_n
     - NMOS
     - 0.6
     - 3.645
     - 3.612
     - 3.640
     - 3.620
     - above the supply at an edge only
   * - xin.xmsw_p
     - PMOS
     - 0.5
     - 3.646
     - 0.043
     - 3.640
     - 3.600
     - above the supply at an edge only
   * - xin.xmnor1
     - NMOS
     - 0.6
     - 3.602
     - 0.017
     - 3.603
     - 3.603
     - 
   * - xin.xmnor2
     - NMOS
     - 0.6
     - 3.602
     - 0.017
     - 3.603
     - 3.603
     - 
   * - xin.xmnor3
     - PMOS
     - 0.5
     - 1.293
     - 0.238
     - 3.601
     - 0.696
     - 
   * - xin.xmnor4
     - PMOS
     - 0.5
     - 3.602
     - 3.602
     - 3.603
     - 3.280
     - 
   * - xin.xmbias_n
     - NMOS
     - 0.6
     - 3.600
     - 0.060
     - 3.600
     - 3.600
     - 
   * - xin.xmbias_p
     - PMOS
     - 0.5
     - 3.600
     - 3.660
     - 3.600
     - 3.661
     - above the supply at an edge only
   * - xin.xmnor_keep
     - PMOS
     - 0.5
     - 3.660
     - 0.238
     - 3.661
     - 0.696
     - above the supply at an edge only
   * - xin.xminv1
     - NMOS
     - 0.6
     - 3.616
     - 3.604
     - 3.621
     - 3.620
     - above the supply at an edge only
   * - xin.xminv2
     - PMOS
     - 0.5
     - 3.617
     - 0.004
     - 3.622
     - 3.600
     - above the supply at an edge only
   * - xin.xmpin
     - PMOS
     - 0.5
     - 2.101
     - 0.094
     - 2.105
     - 1.906
     - 
   * - xin.xmpreset
     - PMOS
     - 0.5
     - 1.611
     - 1.608
     - 3.600
     - 2.053
     - 
   * - xin.xmcore_level
     - NMOS
     - 0.45
     - 1.264
     - 1.264
     - 1.499
     - 1.499
     - 
   * - xin.xmcore_casc
     - NMOS
     - 0.6
     - 2.881
     - 0.013
     - 2.884
     - 2.818
     - 
   * - xin.xmcore
     - NMOS
     - 0.5
     - 0.971
     - 0.726
     - 0.973
     - 0.748
     - 
   * - xin.xmcore_clamp
     - NMOS
     - 0.6
     - 0.736
     - 0.726
     - 3.603
     - 0.748
     - 
   * - xin.xmfollow
     - NMOS
     - 0.6
     - 1.524
     - 2.555
     - 3.600
     - 2.666
     - 
   * - xin.xmfsw
     - PMOS
     - 0.5
     - 3.617
     - 0.088
     - 3.622
     - 3.600
     - above the supply at an edge only
   * - xin.xmfbias
     - NMOS
     - 0.5
     - 0.971
     - 0.971
     - 0.973
     - 0.973
     - 
   * - xin.xmoff
     - NMOS
     - 0.6
     - 0.984
     - 0.971
     - 3.603
     - 0.973
     - 
   * - xpd.xm1
     - NMOS
     - 0.45
     - 1.691
     - 1.932
     - 1.757
     - 1.011
     - 
   * - xpd.xm2
     - NMOS
     - 0.45
     - 1.663
     - 1.930
     - 1.808
     - 2.220
     - 
   * - xpd.xmhp
     - NMOS
     - 0.45
     - 1.691
     - 1.687
     - 1.757
     - 1.936
     - 
   * - xpd.xmhn
     - NMOS
     - 0.45
     - 1.663
     - 1.757
     - 1.449
     - 1.008
     - 
   * - xpd.xmen_n
     - NMOS
     - 0.6
     - 3.615
     - 0.077
     - 3.607
     - 3.607
     - above the supply at an edge only
   * - xpd.xmen_p
     - PMOS
     - 0.5
     - 3.615
     - 3.677
     - 3.607
     - 3.669
     - above the supply at an edge only
   * - xpd.xmsw_n
     - NMOS
     - 0.6
     - 3.671
     - 3.620
     - 3.671
     - 3.650
     - above the supply at an edge only
   * - xpd.xmsw_p
     - PMOS
     - 0.5
     - 3.677
     - 0.062
     - 3.671
     - 3.600
     - above the supply at an edge only
   * - xpd.xmsw
     - NMOS
     - 0.6
     - 2.151
     - 0.091
     - 2.866
     - 2.866
     - 
   * - xpd.xmtail
     - NMOS
     - 0.5
     - 0.971
     - 1.520
     - 0.973
     - 1.528
     - 
   * - xpd.xmtail_clamp
     - NMOS
     - 0.6
     - 1.585
     - 1.520
     - 3.614
     - 1.528
     - above the supply at an edge only
   * - xpd.xpp
     - PMOS
     - 0.4
     - 1.128
     - 1.131
     - 0.762
     - 0.833
     - 
   * - xpd.xpn
     - PMOS
     - 0.4
     - 1.144
     - 1.421
     - 1.250
     - 1.324
     - 
   * - xos.xmp80
     - NMOS
     - 0.45
     - 1.792
     - 1.731
     - 1.791
     - 1.457
     - 
   * - xos.xmn80
     - NMOS
     - 0.45
     - 1.775
     - 1.988
     - 1.324
     - 1.893
     - 
   * - xos.xmp240
     - NMOS
     - 0.45
     - 1.795
     - 1.724
     - 1.817
     - 1.714
     - 
   * - xos.xmn240
     - NMOS
     - 0.45
     - 1.775
     - 2.000
     - 1.324
     - 1.927
     - 
   * - xms.xmen_n
     - NMOS
     - 0.6
     - 3.601
     - 0.076
     - 3.600
     - 3.600
     - 
   * - xms.xmen_p
     - PMOS
     - 0.5
     - 3.601
     - 3.676
     - 3.600
     - 3.667
     - above the supply at an edge only
   * - xms.xmon_n
     - NMOS
     - 0.6
     - 3.669
     - 3.600
     - 3.663
     - 3.661
     - above the supply at an edge only
   * - xms.xmon_p
     - PMOS
     - 0.5
     - 3.676
     - 0.007
     - 3.667
     - 3.602
     - above the supply at an edge only
   * - xms.xmrb_n1
     - NMOS
     - 0.6
     - 3.608
     - 0.004
     - 3.658
     - 0.923
     - above the supply at an edge only
   * - xms.xmrb_n2
     - NMOS
     - 0.6
     - 3.604
     - 0.004
     - 3.661
     - 2.782
     - above the supply at an edge only
   * - xms.xmrb_p1
     - PMOS
     - 0.5
     - 3.608
     - 3.608
     - 3.657
     - 3.657
     - above the supply at an edge only
   * - xms.xmrb_p2
     - PMOS
     - 0.5
     - 3.608
     - 3.608
     - 3.660
     - 3.657
     - above the supply at an edge only
   * - xms.xmhi_n
     - NMOS
     - 0.6
     - 3.606
     - 3.604
     - 3.638
     - 3.625
     - above the supply at an edge only
   * - xms.xmhi_p
     - PMOS
     - 0.5
     - 3.608
     - 0.005
     - 3.657
     - 3.602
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
     - 3.600
     - 0.217
     - 3.661
     - 3.600
     - above the supply at an edge only
   * - xms.xmlup
     - PMOS
     - 0.5
     - 1.769
     - 1.769
     - 3.602
     - 1.812
     - 
   * - xms.xmpass
     - PMOS
     - 0.5
     - 1.062
     - 0.993
     - 3.603
     - 3.601
     - 
   * - xms.xmpre
     - NMOS
     - 0.6
     - 1.977
     - 1.904
     - 3.603
     - 1.923
     - 
   * - xms.xmrc
     - NMOS
     - 0.6
     - 1.107
     - 1.270
     - 3.600
     - 1.289
     - 
   * - xms.xmref
     - NMOS
     - 1
     - 1.006
     - 0.635
     - 1.010
     - 0.635
     - 
   * - xms.xmref_dummy
     - NMOS
     - 1
     - 0.635
     - 0.000
     - 0.635
     - 0.000
     - 
   * - xms.xmfol
     - NMOS
     - 0.6
     - 0.898
     - 1.673
     - 3.600
     - 3.600
     - 
   * - xms.xmfload
     - PMOS
     - 1
     - 1.769
     - 0.925
     - 1.812
     - 0.944
     - 
   * - xms.xmpup
     - PMOS
     - 0.5
     - 0.925
     - 0.925
     - 3.602
     - 0.944
     - 
   * - xms.xmpush
     - PMOS
     - 0.5
     - 1.673
     - 2.596
     - 3.600
     - 3.600
     - 
   * - xms.xmfsink
     - NMOS
     - 0.5
     - 0.952
     - 0.988
     - 0.992
     - 0.988
     - 
   * - xms.xmfcut
     - NMOS
     - 0.6
     - 3.600
     - 0.019
     - 3.661
     - 0.102
     - above the supply at an edge only
   * - xms.xmfclamp
     - NMOS
     - 0.6
     - 0.094
     - 0.019
     - 3.600
     - 0.102
     - 
   * - xms.xmgoff
     - NMOS
     - 0.6
     - 1.082
     - 1.006
     - 3.600
     - 1.007
     - 
   * - xms.xmg240off
     - NMOS
     - 0.6
     - 1.082
     - 1.006
     - 3.600
     - 1.006
     - 
   * - xms.xmhold240
     - NMOS
     - 4
     - 1.006
     - 0.000
     - 1.006
     - 0.000
     - 
   * - xms.xmhold80
     - NMOS
     - 4
     - 1.006
     - 0.000
     - 1.007
     - 0.000
     - 
   * - xms.xmhold_c240
     - NMOS
     - 4
     - 1.864
     - 0.000
     - 1.863
     - 0.000
     - 
   * - xms.xmhold_c
     - NMOS
     - 4
     - 1.864
     - 0.000
     - 1.867
     - 0.000
     - 
   * - xms.xmbcut
     - NMOS
     - 0.6
     - 3.600
     - 0.070
     - 3.661
     - 3.151
     - above the supply at an edge only
   * - xms.xmbp
     - PMOS
     - 1
     - 1.092
     - 1.092
     - 1.116
     - 1.116
     - 
   * - xms.xmd
     - NMOS
     - 0.5
     - 1.049
     - 1.049
     - 1.049
     - 1.049
     - 
   * - xms.xmdcut
     - NMOS
     - 0.6
     - 3.600
     - 0.109
     - 3.661
     - 2.797
     - above the supply at an edge only
   * - xms.xmbo
     - PMOS
     - 1
     - 1.092
     - 0.849
     - 3.150
     - 3.599
     - 
   * - xms.xmcr
     - NMOS
     - 0.45
     - 1.181
     - 2.092
     - 1.182
     - 2.089
     - 
   * - xms.xmcpre
     - NMOS
     - 0.6
     - 2.844
     - 2.774
     - 3.600
     - 2.774
     - 
   * - xms.xmcfol
     - NMOS
     - 0.6
     - 0.921
     - 1.769
     - 3.599
     - 3.600
     - 
   * - xms.xmcsink
     - NMOS
     - 0.5
     - 0.964
     - 1.857
     - 1.032
     - 1.856
     - 
   * - xms.xmccut
     - NMOS
     - 0.6
     - 3.600
     - 0.007
     - 3.661
     - 0.080
     - above the supply at an edge only
   * - xms.xmcclamp
     - NMOS
     - 0.6
     - 0.083
     - 0.007
     - 3.600
     - 0.080
     - 
   * - xms.xmcoff
     - NMOS
     - 0.6
     - 1.937
     - 1.864
     - 3.600
     - 1.867
     - 
   * - xms.xmrs_n
     - NMOS
     - 0.6
     - 1.780
     - 0.008
     - 2.789
     - 0.667
     - 
   * - xms.xmrs_p
     - PMOS
     - 0.5
     - 1.864
     - 0.008
     - 3.600
     - 0.667
     - 
   * - xms.xmroff
     - NMOS
     - 0.6
     - 1.864
     - 1.864
     - 3.600
     - 1.863
     - 
   * - xms.xmo80
     - NMOS
     - 1
     - 1.006
     - 0.718
     - 1.007
     - 0.721
     - 
   * - xms.xmc80
     - NMOS
     - 0.45
     - 1.146
     - 1.022
     - 2.867
     - 2.867
     - 
   * - xms.xmo240
     - NMOS
     - 1
     - 1.006
     - 0.718
     - 1.006
     - 0.719
     - 
   * - xms.xmc240
     - NMOS
     - 0.45
     - 1.146
     - 1.022
     - 2.871
     - 2.871
     - 
   * - xms.xmd80
     - NMOS
     - 0.6
     - 0.792
     - 0.718
     - 3.643
     - 0.721
     - above the supply at an edge only
   * - xms.xmd240
     - NMOS
     - 0.6
     - 0.792
     - 0.718
     - 3.640
     - 0.719
     - above the supply at an edge only
   * - xbs.xmen_n
     - NMOS
     - 0.6
     - 3.600
     - 0.070
     - 3.600
     - 3.600
     - 
   * - xbs.xmen_p
     - PMOS
     - 0.5
     - 3.600
     - 3.670
     - 3.600
     - 3.663
     - above the supply at an edge only
   * - xbs.xmref
     - NMOS
     - 1
     - 1.004
     - 0.778
     - 2.775
     - 2.775
     - 
   * - xbs.xmref_casc
     - NMOS
     - 0.6
     - 1.048
     - 1.344
     - 1.352
     - 1.318
     - 
   * - xbs.xmout
     - NMOS
     - 1
     - 1.004
     - 0.757
     - 1.008
     - 0.763
     - 
   * - xbs.xmout_casc
     - NMOS
     - 0.6
     - 1.039
     - 1.548
     - 2.773
     - 2.773
     - 
   * - xbs.xmout_shield
     - NMOS
     - 0.6
     - 1.329
     - 1.099
     - 1.346
     - 1.069
     - 
   * - xbs.xmout_clamp
     - NMOS
     - 0.6
     - 0.824
     - 0.757
     - 3.626
     - 0.763
     - above the supply at an edge only
   * - xbs.xmvg_pass
     - PMOS
     - 0.5
     - 2.171
     - 0.018
     - 3.600
     - 3.600
     - 
   * - xbs.xmvg_sense_off
     - NMOS
     - 0.6
     - 2.153
     - 2.109
     - 3.600
     - 2.346
     - 
   * - xbs.xmvg_follow
     - NMOS
     - 0.6
     - 1.517
     - 2.626
     - 3.604
     - 3.600
     - 
   * - xbs.xmvg_sink
     - NMOS
     - 0.5
     - 0.959
     - 0.974
     - 0.953
     - 0.955
     - 
   * - xbs.xmvg_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.109
     - 1.484
     - 1.129
     - 
   * - xbs.xmvg_clamp
     - NMOS
     - 0.6
     - 0.109
     - 0.109
     - 3.600
     - 1.129
     - 
   * - xbs.xmvg_ref_off
     - NMOS
     - 0.6
     - 1.045
     - 1.004
     - 3.600
     - 1.252
     - 
   * - xbs.xmvg_off
     - NMOS
     - 0.6
     - 1.073
     - 1.004
     - 3.600
     - 1.008
     - 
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
     - 1.776
     - 1.794
     - 3.600
     - 1.773
     - 
   * - xbs.xmvc_ref
     - NMOS
     - 1
     - 0.967
     - 0.967
     - 1.133
     - 1.133
     - 
   * - xbs.xmvc_ref_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.110
     - 2.713
     - 2.713
     - 
   * - xbs.xmvc_load
     - PMOS
     - 1
     - 1.149
     - 0.598
     - 3.600
     - 3.643
     - above the supply at an edge only
   * - xbs.xmvc_rep
     - NMOS
     - 1
     - 1.216
     - 2.168
     - 1.329
     - 2.184
     - 
   * - xbs.xmvc_rep_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.108
     - 1.487
     - 0.752
     - 
   * - xbs.xmvc_rep_clamp
     - NMOS
     - 0.6
     - 0.908
     - 0.845
     - 3.623
     - 0.870
     - above the supply at an edge only
   * - xbs.xmvc_sense_off
     - NMOS
     - 0.6
     - 3.075
     - 3.009
     - 3.631
     - 3.014
     - above the supply at an edge only
   * - xbs.xmvc_follow
     - NMOS
     - 0.6
     - 1.216
     - 1.814
     - 3.643
     - 3.600
     - above the supply at an edge only
   * - xbs.xmvc_sink
     - NMOS
     - 0.5
     - 0.982
     - 1.806
     - 0.984
     - 1.806
     - 
   * - xbs.xmvc_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.090
     - 1.757
     - 1.757
     - 
   * - xbs.xmvc_off
     - NMOS
     - 0.6
     - 1.862
     - 1.796
     - 3.600
     - 1.807
     - 
