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
     - 3.267
     - 2.098
     - 3.300
     - 3.000
     - 1.727
     - 3.000
     - 2.918
     - 1.759
     - 3.000
     - 3.436
     - 2.478
     - 3.600
   * - gate_p
     - 2.105
     - 3.300
     - 3.300
     - 1.727
     - 3.000
     - 3.000
     - 1.776
     - 2.999
     - 3.000
     - 2.510
     - 3.581
     - 3.600
   * - pre_n
     - 2.879
     - 1.748
     - 3.300
     - 2.591
     - 1.319
     - 3.000
     - 2.516
     - 1.377
     - 3.000
     - 3.166
     - 2.188
     - 3.600
   * - pre_p
     - 1.998
     - 2.888
     - 3.300
     - 1.590
     - 2.591
     - 3.000
     - 1.631
     - 2.527
     - 3.000
     - 2.413
     - 3.184
     - 3.600
   * - tail_80
     - 1.493
     - 1.502
     - 2.467
     - 1.228
     - 1.216
     - 2.085
     - 1.039
     - 1.087
     - 2.175
     - 1.682
     - 1.773
     - 2.849
   * - tail_240
     - 1.493
     - 1.502
     - 2.469
     - 1.228
     - 1.216
     - 2.086
     - 1.039
     - 1.087
     - 2.176
     - 1.682
     - 1.773
     - 2.850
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
     - -0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xbs.out_drain
     - 0.573
     - 0.562
     - 0.000
     - 0.377
     - 0.367
     - -0.000
     - 0.371
     - 0.362
     - 0.000
     - 0.771
     - 0.760
     - 0.000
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
     - -0.000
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
     - 0.000
   * - xbs.vc_rep_tail
     - 0.667
     - 0.667
     - 0.000
     - 0.488
     - 0.488
     - -0.000
     - 0.529
     - 0.529
     - 0.000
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
     - 0.000
     - 3.007
     - 3.007
     - -0.000
   * - xbs.vc_sink
     - 0.072
     - 0.072
     - -0.000
     - 0.054
     - 0.054
     - -0.000
     - 0.084
     - 0.084
     - -0.000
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
     - 0.000
     - 2.400
     - 2.400
     - 0.000
     - 2.109
     - 2.109
     - -0.000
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
     - 0.000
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
     - 2.115
     - 0.732
     - 0.732
     - 2.813
   * - xin.core_off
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
     - 2.995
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
     - -0.000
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
     - 2.950
     - 2.950
     - 3.300
     - 2.629
     - 2.629
     - 3.000
     - 2.626
     - 2.627
     - 3.000
     - 3.272
     - 3.272
     - 3.600
   * - xin.sleep_cut
     - 0.871
     - 0.865
     - -0.000
     - 0.817
     - 0.807
     - -0.000
     - 0.755
     - 0.745
     - -0.000
     - 0.926
     - 0.922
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
     - 0.938
     - 0.932
     - 1.526
     - 0.878
     - 0.867
     - 1.410
     - 0.853
     - 0.842
     - 1.511
     - 0.998
     - 0.993
     - 1.638
   * - xms.bias_degen
     - 0.594
     - 0.594
     - 0.000
     - 0.495
     - 0.495
     - -0.000
     - 0.483
     - 0.483
     - -0.000
     - 0.681
     - 0.681
     - -0.000
   * - xms.bias_gate
     - 2.021
     - 2.021
     - 2.712
     - 1.727
     - 1.727
     - 2.281
     - 1.742
     - 1.742
     - 2.437
     - 2.305
     - 2.305
     - 3.140
   * - xms.bias_low
     - 0.047
     - 0.047
     - 2.712
     - 0.031
     - 0.031
     - 2.280
     - 0.051
     - 0.051
     - 2.437
     - 0.064
     - 0.064
     - 3.139
   * - xms.cascode
     - 1.641
     - 1.641
     - 0.000
     - 1.532
     - 1.532
     - 0.000
     - 1.541
     - 1.541
     - 0.000
     - 1.736
     - 1.736
     - 0.000
   * - xms.cascode_240
     - 1.641
     - 1.641
     - 0.000
     - 1.532
     - 1.532
     - 0.000
     - 1.541
     - 1.541
     - 0.000
     - 1.736
     - 1.736
     - 0.000
   * - xms.cascode_near
     - 1.641
     - 1.641
     - 0.000
     - 1.532
     - 1.532
     - 0.000
     - 1.541
     - 1.541
     - 0.000
     - 1.736
     - 1.736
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
     - 2.686
     - 2.686
     - 0.001
     - 2.645
     - 2.645
     - 0.000
     - 2.613
     - 2.613
     - 0.001
     - 2.707
     - 2.707
     - 0.001
   * - xms.cascode_sink
     - 0.018
     - 0.018
     - -0.000
     - 0.015
     - 0.015
     - -0.000
     - 0.025
     - 0.025
     - 0.000
     - 0.020
     - 0.020
     - -0.000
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
     - 0.563
     - 0.563
     - -0.000
     - 0.430
     - 0.430
     - -0.000
     - 0.395
     - 0.397
     - -0.000
     - 0.689
     - 0.691
     - 0.000
   * - xms.drain_240
     - 0.563
     - 0.563
     - -0.000
     - 0.430
     - 0.430
     - -0.000
     - 0.395
     - 0.397
     - -0.000
     - 0.689
     - 0.691
     - 0.000
   * - xms.en_b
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
     - -0.000
   * - xms.gate
     - 1.064
     - 1.064
     - -0.000
     - 1.119
     - 1.119
     - -0.000
     - 1.136
     - 1.136
     - -0.000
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
     - -0.000
     - 1.006
     - 1.006
     - 0.000
   * - xms.gate_near
     - 1.064
     - 1.064
     - 0.000
     - 1.119
     - 1.119
     - 0.000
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
     - 0.000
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
     - -0.000
     - 0.024
     - 0.024
     - 0.000
     - 0.019
     - 0.019
     - -0.000
   * - xms.nand_mid
     - 0.000
     - 0.000
     - 2.412
     - 0.000
     - 0.000
     - 2.046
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
     - -0.000
     - 3.000
     - 3.000
     - -0.000
     - 3.000
     - 3.000
     - 0.000
     - 3.600
     - 3.600
     - -0.000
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
     - 0.000
     - 3.300
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - -0.000
     - 3.000
     - 0.000
     - 0.000
     - 3.600
   * - xpd.gn
     - 3.267
     - 2.098
     - 3.300
     - 3.000
     - 1.727
     - 3.000
     - 2.918
     - 1.759
     - 3.000
     - 3.436
     - 2.478
     - 3.600
   * - xpd.gp
     - 2.105
     - 3.300
     - 3.300
     - 1.727
     - 3.000
     - 3.000
     - 1.776
     - 2.999
     - 3.000
     - 2.510
     - 3.581
     - 3.600
   * - xpd.sleep_cut
     - 1.063
     - 1.063
     - -0.000
     - 0.805
     - 0.805
     - -0.000
     - 0.633
     - 0.624
     - -0.000
     - 1.345
     - 1.327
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
     - 1.125
     - 1.126
     - 2.473
     - 0.853
     - 0.853
     - 2.089
     - 0.702
     - 0.693
     - 2.183
     - 1.422
     - 1.402
     - 2.857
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
     - 2.298
     - 3.300
     - 2.802
     - 2.004
     - 3.000
     - 2.804
     - 2.015
     - 3.000
     - 3.392
     - 2.595
     - 3.600
   * - outn
     - 2.497
     - 3.300
     - 3.300
     - 2.202
     - 3.000
     - 3.000
     - 2.210
     - 3.000
     - 3.000
     - 2.803
     - 3.600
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
The devices are: input stage tail (xin.xmsw), pre-driver tail (xpd.xmsw), modulation source, 80-unit output (xms.xmc80), modulation source, 240-unit output (xms.xmc240), bias source output (xbs.xmout_casc).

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
     - 5.045
     - 5.041
     - 0.000
     - 4.922
     - 4.915
     - 0.000
     - 4.934
     - 4.927
     - 0.000
     - 5.167
     - 5.164
     - 0.000
   * - pre-driver tail
     - 12.400
     - 12.401
     - 0.000
     - 11.793
     - 11.793
     - 0.000
     - 11.596
     - 11.577
     - 0.000
     - 12.978
     - 12.955
     - 0.000
   * - modulation source, 80-unit output
     - 8.029
     - 8.029
     - 0.000
     - 7.984
     - 7.984
     - 0.000
     - 7.902
     - 7.908
     - 0.000
     - 8.043
     - 8.045
     - 0.000
   * - modulation source, 240-unit output
     - 24.087
     - 24.088
     - 0.000
     - 23.952
     - 23.951
     - 0.000
     - 23.706
     - 23.724
     - 0.000
     - 24.130
     - 24.136
     - 0.000
   * - bias source output
     - 7.993
     - 7.980
     - 0.000
     - 7.927
     - 7.898
     - 0.000
     - 7.822
     - 7.774
     - 0.000
     - 8.024
     - 8.016
     - 0.000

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
     - 1.357
     - 2.181
     - 1.462
     - 2.171
     - 
   * - xin.xm2
     - NMOS
     - 0.45
     - 1.393
     - 2.209
     - 1.841
     - 2.199
     - 
   * - xin.xmtail
     - NMOS
     - 0.5
     - 0.969
     - 0.926
     - 0.973
     - 0.927
     - 
   * - xin.xmsw
     - NMOS
     - 0.6
     - 2.683
     - 0.071
     - 2.699
     - 1.641
     - 
   * - xin.xmtail_clamp
     - NMOS
     - 0.6
     - 0.970
     - 0.926
     - 3.611
     - 0.927
     - above the supply at an edge only
   * - xin.xmen_n
     - NMOS
     - 0.6
     - 3.607
     - 0.047
     - 3.600
     - 3.600
     - 
   * - xin.xmen_p
     - PMOS
     - 0.5
     - 3.607
     - 3.647
     - 3.600
     - 3.604
     - above the supply at an edge only
   * - xin.xmsw_n
     - NMOS
     - 0.6
     - 3.647
     - 3.606
     - 3.607
     - 3.620
     - above the supply at an edge only
   * - xin.xmsw_p
     - PMOS
     - 0.5
     - 3.647
     - 0.023
     - 3.607
     - 3.600
     - above the supply at an edge only
   * - xin.xmnor1
     - NMOS
     - 0.6
     - 3.601
     - 0.021
     - 3.603
     - 3.603
     - 
   * - xin.xmnor2
     - NMOS
     - 0.6
     - 3.601
     - 0.021
     - 3.603
     - 3.603
     - 
   * - xin.xmnor3
     - PMOS
     - 0.5
     - 1.774
     - 0.303
     - 3.601
     - 0.696
     - 
   * - xin.xmnor4
     - PMOS
     - 0.5
     - 3.601
     - 3.601
     - 3.603
     - 3.211
     - 
   * - xin.xmbias_n
     - NMOS
     - 0.6
     - 3.600
     - 0.066
     - 3.600
     - 3.600
     - 
   * - xin.xmbias_p
     - PMOS
     - 0.5
     - 3.600
     - 3.666
     - 3.600
     - 3.628
     - above the supply at an edge only
   * - xin.xmnor_keep
     - PMOS
     - 0.5
     - 3.666
     - 0.303
     - 3.628
     - 0.696
     - above the supply at an edge only
   * - xin.xminv1
     - NMOS
     - 0.6
     - 3.620
     - 3.602
     - 3.619
     - 3.621
     - above the supply at an edge only
   * - xin.xminv2
     - PMOS
     - 0.5
     - 3.621
     - 0.002
     - 3.620
     - 3.600
     - above the supply at an edge only
   * - xin.xmpin
     - PMOS
     - 0.5
     - 2.104
     - 0.094
     - 2.104
     - 1.915
     - 
   * - xin.xmpreset
     - PMOS
     - 0.5
     - 1.609
     - 1.607
     - 3.600
     - 2.066
     - 
   * - xin.xmcore_level
     - NMOS
     - 0.45
     - 1.262
     - 1.262
     - 1.494
     - 1.494
     - 
   * - xin.xmcore_casc
     - NMOS
     - 0.6
     - 2.880
     - 0.013
     - 2.884
     - 2.818
     - 
   * - xin.xmcore
     - NMOS
     - 0.5
     - 0.969
     - 0.723
     - 0.973
     - 0.750
     - 
   * - xin.xmcore_clamp
     - NMOS
     - 0.6
     - 0.740
     - 0.723
     - 3.603
     - 0.750
     - 
   * - xin.xmfollow
     - NMOS
     - 0.6
     - 1.523
     - 2.553
     - 3.600
     - 2.718
     - 
   * - xin.xmfsw
     - PMOS
     - 0.5
     - 3.621
     - 0.086
     - 3.620
     - 3.600
     - above the supply at an edge only
   * - xin.xmfbias
     - NMOS
     - 0.5
     - 0.969
     - 0.969
     - 0.973
     - 0.973
     - 
   * - xin.xmoff
     - NMOS
     - 0.6
     - 0.989
     - 0.969
     - 3.603
     - 0.973
     - 
   * - xpd.xm1
     - NMOS
     - 0.45
     - 1.808
     - 2.015
     - 1.907
     - 1.340
     - 
   * - xpd.xm2
     - NMOS
     - 0.45
     - 1.746
     - 2.181
     - 2.070
     - 2.621
     - 
   * - xpd.xmen_n
     - NMOS
     - 0.6
     - 3.609
     - 0.081
     - 3.618
     - 3.618
     - above the supply at an edge only
   * - xpd.xmen_p
     - PMOS
     - 0.5
     - 3.609
     - 3.681
     - 3.618
     - 3.616
     - above the supply at an edge only
   * - xpd.xmsw_n
     - NMOS
     - 0.6
     - 3.679
     - 3.608
     - 3.626
     - 3.651
     - above the supply at an edge only
   * - xpd.xmsw_p
     - PMOS
     - 0.5
     - 3.681
     - 0.035
     - 3.626
     - 3.600
     - above the supply at an edge only
   * - xpd.xmsw
     - NMOS
     - 0.6
     - 2.292
     - 0.077
     - 2.860
     - 2.860
     - 
   * - xpd.xmtail
     - NMOS
     - 0.5
     - 0.969
     - 1.349
     - 0.973
     - 1.558
     - 
   * - xpd.xmtail_clamp
     - NMOS
     - 0.6
     - 1.407
     - 1.349
     - 3.618
     - 1.558
     - above the supply at an edge only
   * - xpd.xpp
     - PMOS
     - 0.4
     - 1.090
     - 1.090
     - 0.802
     - 1.062
     - 
   * - xpd.xpn
     - PMOS
     - 0.4
     - 1.125
     - 1.433
     - 1.224
     - 1.290
     - 
   * - xos.xmp80
     - NMOS
     - 0.45
     - 1.813
     - 1.764
     - 1.811
     - 1.614
     - 
   * - xos.xmn80
     - NMOS
     - 0.45
     - 1.754
     - 1.997
     - 1.290
     - 1.840
     - 
   * - xos.xmp240
     - NMOS
     - 0.45
     - 1.815
     - 1.757
     - 1.828
     - 1.871
     - 
   * - xos.xmn240
     - NMOS
     - 0.45
     - 1.754
     - 2.009
     - 1.290
     - 1.980
     - 
   * - xms.xmen_n
     - NMOS
     - 0.6
     - 3.602
     - 0.079
     - 3.600
     - 3.600
     - 
   * - xms.xmen_p
     - PMOS
     - 0.5
     - 3.602
     - 3.679
     - 3.600
     - 3.613
     - above the supply at an edge only
   * - xms.xmon_n
     - NMOS
     - 0.6
     - 3.673
     - 3.601
     - 3.616
     - 3.662
     - above the supply at an edge only
   * - xms.xmon_p
     - PMOS
     - 0.5
     - 3.679
     - 0.006
     - 3.616
     - 3.602
     - above the supply at an edge only
   * - xms.xmrb_n1
     - NMOS
     - 0.6
     - 3.615
     - 0.007
     - 3.652
     - 0.924
     - above the supply at an edge only
   * - xms.xmrb_n2
     - NMOS
     - 0.6
     - 3.607
     - 0.007
     - 3.662
     - 2.782
     - above the supply at an edge only
   * - xms.xmrb_p1
     - PMOS
     - 0.5
     - 3.615
     - 3.615
     - 3.649
     - 3.649
     - above the supply at an edge only
   * - xms.xmrb_p2
     - PMOS
     - 0.5
     - 3.614
     - 3.615
     - 3.660
     - 3.649
     - above the supply at an edge only
   * - xms.xmhi_n
     - NMOS
     - 0.6
     - 3.611
     - 3.607
     - 3.633
     - 3.629
     - above the supply at an edge only
   * - xms.xmhi_p
     - PMOS
     - 0.5
     - 3.615
     - 0.008
     - 3.649
     - 3.602
     - above the supply at an edge only
   * - xms.xmlp
     - PMOS
     - 1
     - 1.769
     - 1.769
     - 1.810
     - 1.810
     - 
   * - xms.xmlcut
     - NMOS
     - 0.6
     - 3.601
     - 0.217
     - 3.662
     - 3.600
     - above the supply at an edge only
   * - xms.xmlup
     - PMOS
     - 0.5
     - 1.769
     - 1.769
     - 3.602
     - 1.810
     - 
   * - xms.xmpass
     - PMOS
     - 0.5
     - 1.062
     - 0.993
     - 3.601
     - 3.600
     - 
   * - xms.xmpre
     - NMOS
     - 0.6
     - 1.980
     - 1.905
     - 3.601
     - 1.924
     - 
   * - xms.xmrc
     - NMOS
     - 0.6
     - 1.108
     - 1.273
     - 3.600
     - 1.292
     - 
   * - xms.xmref
     - NMOS
     - 1
     - 1.008
     - 0.637
     - 1.012
     - 0.650
     - 
   * - xms.xmfol
     - NMOS
     - 0.6
     - 0.899
     - 1.680
     - 3.600
     - 3.600
     - 
   * - xms.xmfload
     - PMOS
     - 1
     - 1.769
     - 0.926
     - 1.810
     - 0.944
     - 
   * - xms.xmpup
     - PMOS
     - 0.5
     - 0.927
     - 0.926
     - 3.602
     - 0.944
     - 
   * - xms.xmpush
     - PMOS
     - 0.5
     - 1.680
     - 2.598
     - 3.600
     - 3.600
     - 
   * - xms.xmfsink
     - NMOS
     - 0.5
     - 0.950
     - 0.989
     - 0.989
     - 0.989
     - 
   * - xms.xmfcut
     - NMOS
     - 0.6
     - 3.601
     - 0.019
     - 3.662
     - 0.105
     - above the supply at an edge only
   * - xms.xmfclamp
     - NMOS
     - 0.6
     - 0.098
     - 0.019
     - 3.600
     - 0.105
     - 
   * - xms.xmgoff
     - NMOS
     - 0.6
     - 1.085
     - 1.008
     - 3.600
     - 1.007
     - 
   * - xms.xmg240off
     - NMOS
     - 0.6
     - 1.085
     - 1.009
     - 3.600
     - 1.006
     - 
   * - xms.xmbcut
     - NMOS
     - 0.6
     - 3.601
     - 0.064
     - 3.662
     - 3.146
     - above the supply at an edge only
   * - xms.xmbp
     - PMOS
     - 1
     - 1.297
     - 1.297
     - 1.321
     - 1.321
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
     - 3.601
     - 0.110
     - 3.662
     - 2.797
     - above the supply at an edge only
   * - xms.xmbo
     - PMOS
     - 1
     - 1.297
     - 0.929
     - 3.145
     - 3.599
     - 
   * - xms.xmcr
     - NMOS
     - 0.5
     - 1.063
     - 2.036
     - 1.057
     - 2.028
     - 
   * - xms.xmcpre
     - NMOS
     - 0.6
     - 2.785
     - 2.726
     - 3.600
     - 2.713
     - 
   * - xms.xmcfol
     - NMOS
     - 0.6
     - 0.991
     - 1.920
     - 3.599
     - 3.600
     - 
   * - xms.xmcsink
     - NMOS
     - 0.5
     - 0.948
     - 1.740
     - 0.988
     - 1.718
     - 
   * - xms.xmccut
     - NMOS
     - 0.6
     - 3.601
     - 0.020
     - 3.662
     - 0.102
     - above the supply at an edge only
   * - xms.xmcclamp
     - NMOS
     - 0.6
     - 0.099
     - 0.020
     - 3.600
     - 0.102
     - 
   * - xms.xmcoff
     - NMOS
     - 0.6
     - 1.814
     - 1.763
     - 3.600
     - 1.742
     - 
   * - xms.xmrs_n
     - NMOS
     - 0.6
     - 1.939
     - 0.016
     - 2.782
     - 0.622
     - 
   * - xms.xmrs_p
     - PMOS
     - 0.5
     - 1.768
     - 0.016
     - 3.600
     - 0.622
     - 
   * - xms.xmroff
     - NMOS
     - 0.6
     - 1.768
     - 1.768
     - 3.600
     - 1.738
     - 
   * - xms.xmo80
     - NMOS
     - 1
     - 1.008
     - 0.711
     - 1.007
     - 0.696
     - 
   * - xms.xmc80
     - NMOS
     - 0.5
     - 1.051
     - 1.091
     - 2.852
     - 2.852
     - 
   * - xms.xmo240
     - NMOS
     - 1
     - 1.009
     - 0.716
     - 1.006
     - 0.694
     - 
   * - xms.xmc240
     - NMOS
     - 0.5
     - 1.053
     - 1.091
     - 2.853
     - 2.853
     - 
   * - xms.xmd80
     - NMOS
     - 0.6
     - 0.770
     - 0.711
     - 3.653
     - 0.696
     - above the supply at an edge only
   * - xms.xmd240
     - NMOS
     - 0.6
     - 0.770
     - 0.716
     - 3.645
     - 0.694
     - above the supply at an edge only
   * - xbs.xmen_n
     - NMOS
     - 0.6
     - 3.607
     - 0.073
     - 3.600
     - 3.600
     - 
   * - xbs.xmen_p
     - PMOS
     - 0.5
     - 3.607
     - 3.673
     - 3.600
     - 3.613
     - above the supply at an edge only
   * - xbs.xmref
     - NMOS
     - 1
     - 1.005
     - 0.781
     - 2.775
     - 2.775
     - 
   * - xbs.xmref_casc
     - NMOS
     - 0.6
     - 1.048
     - 1.343
     - 1.351
     - 1.292
     - 
   * - xbs.xmout
     - NMOS
     - 1
     - 1.007
     - 0.796
     - 1.009
     - 0.767
     - 
   * - xbs.xmout_casc
     - NMOS
     - 0.6
     - 1.599
     - 2.621
     - 3.600
     - 3.626
     - above the supply at an edge only
   * - xbs.xmout_clamp
     - NMOS
     - 0.6
     - 0.831
     - 0.796
     - 3.625
     - 0.767
     - above the supply at an edge only
   * - xbs.xmvg_pass
     - PMOS
     - 0.5
     - 2.173
     - 0.019
     - 3.600
     - 3.600
     - 
   * - xbs.xmvg_sense_off
     - NMOS
     - 0.6
     - 2.154
     - 2.113
     - 3.600
     - 2.343
     - 
   * - xbs.xmvg_follow
     - NMOS
     - 0.6
     - 1.519
     - 2.630
     - 3.604
     - 3.600
     - 
   * - xbs.xmvg_sink
     - NMOS
     - 0.5
     - 0.960
     - 0.977
     - 0.940
     - 0.947
     - 
   * - xbs.xmvg_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.109
     - 1.120
     - 1.120
     - 
   * - xbs.xmvg_clamp
     - NMOS
     - 0.6
     - 0.115
     - 0.109
     - 3.600
     - 1.120
     - 
   * - xbs.xmvg_ref_off
     - NMOS
     - 0.6
     - 1.043
     - 1.005
     - 3.600
     - 1.251
     - 
   * - xbs.xmvg_off
     - NMOS
     - 0.6
     - 1.076
     - 1.007
     - 3.600
     - 1.009
     - 
   * - xbs.xmbias_p
     - PMOS
     - 1
     - 1.151
     - 1.151
     - 1.148
     - 1.148
     - 
   * - xbs.xmvc_ref_up
     - PMOS
     - 0.5
     - 1.776
     - 1.795
     - 3.600
     - 1.738
     - 
   * - xbs.xmvc_ref
     - NMOS
     - 1
     - 0.968
     - 0.968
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
     - 1.151
     - 0.718
     - 3.600
     - 3.650
     - above the supply at an edge only
   * - xbs.xmvc_rep
     - NMOS
     - 1
     - 1.287
     - 2.210
     - 1.396
     - 2.183
     - 
   * - xbs.xmvc_rep_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.112
     - 0.917
     - 0.750
     - 
   * - xbs.xmvc_rep_clamp
     - NMOS
     - 0.6
     - 0.909
     - 0.878
     - 3.627
     - 0.870
     - above the supply at an edge only
   * - xbs.xmvc_sense_off
     - NMOS
     - 0.6
     - 3.078
     - 3.069
     - 3.635
     - 3.014
     - above the supply at an edge only
   * - xbs.xmvc_follow
     - NMOS
     - 0.6
     - 1.287
     - 2.000
     - 3.650
     - 3.600
     - above the supply at an edge only
   * - xbs.xmvc_sink
     - NMOS
     - 0.5
     - 0.983
     - 1.808
     - 0.986
     - 1.807
     - 
   * - xbs.xmvc_cut
     - NMOS
     - 0.6
     - 3.600
     - 0.092
     - 1.759
     - 1.759
     - 
   * - xbs.xmvc_off
     - NMOS
     - 0.6
     - 1.864
     - 1.840
     - 3.600
     - 1.807
     - 
