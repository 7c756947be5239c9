.. written by python3 -m mintx.characteristics from make signoff on commit e97d04e, 2026-12-21; do not edit

Electrical characteristics
--------------------------

Written by ``python3 -m mintx.characteristics`` from make signoff on commit e97d04e, 2026-12-21. Min and max are over tt, slow and fast,
each at its own trim code, except where a row names one corner or its samples.

.. list-table::
   :header-rows: 1
   :widths: 14 34 9 8 8 8 7 14 8

   * - row
     - condition
     - limit
     - min
     - typ (tt)
     - max
     - unit
     - source
     - status
   * - function_typical
     - pulses missing or extra in a 1 Gb/s RZ-OOK pattern, whole circuit on transistors
     - at most 0
     - 0
     - 0
     - 0
     - 
     - whole circuit, core extracted
     - met
   * - function
     - pulses missing or extra in a 1 Gb/s RZ-OOK pattern, whole circuit on transistors, every corner
     - at most 0
     - 0
     - 0
     - 0
     - 
     - whole circuit, core extracted
     - met
   * - spectrum_bandwidth
     - width of the -10 dB band of an isolated pulse, extracted core
     - at least 500
     - 5672
     - 5918
     - 6081
     - MHz
     - whole circuit, core extracted
     - met
   * - spectrum_low_edge
     - lowest frequency at which the isolated pulse's spectrum reaches -10 dB of its peak
     - at least 3.1
     - 3.404
     - 3.593
     - 3.593
     - GHz
     - whole circuit, core extracted
     - met
   * - spectrum_high_edge
     - highest frequency at which the isolated pulse's spectrum reaches -10 dB of its peak
     - at most 10.6
     - 9.2
     - 9.51
     - 9.51
     - GHz
     - whole circuit, core extracted
     - met
   * - spectrum_low_band_rejection
     - spectral peak over the highest level anywhere below 3.1 GHz
     - at least 12
     - 12.91
     - 15.13
     - 15.69
     - dB
     - whole circuit, core extracted
     - met
   * - amplitude
     - peak-to-peak voltage of an isolated pulse on the 50 ohm load, extracted core
     - at least 200
     - 247.7
     - 398.5
     - 472
     - mV
     - whole circuit, core extracted
     - met
   * - ringing
     - largest excursion from 0.7 ns after the pulse centre on, as a share of the pulse's peak
     - at most 10
     - 0.1503
     - 0.383
     - 0.9418
     - %
     - whole circuit, core extracted
     - met
   * - skew
     - positive against negative triangle path, each mismatch sample at its own best trim code, schematic
     - -5 to 5
     - -7.842
     - mean ± 3σ
     - 6.738
     - ps
     - whole circuit, core extracted
     - missed
   * - skew_untrimmed
     - the same skew at the typical trim code, reported and not bound
     - -5 to 5
     - -8.08
     - mean ± 3σ
     - 7.224
     - ps
     - whole circuit, core extracted
     - missed (stretch)
   * - jitter
     - pulse-centre jitter, an estimate from each stage's .noise at its switching point over its edge slew, schematic
     - at most 0.5
     - 0.2833
     - 0.2833
     - 0.3227
     - ps
     - whole circuit, core extracted
     - met
   * - jitter_stretch
     - stretch bound on the same estimate
     - at most 0.2
     - 0.2833
     - 0.2833
     - 0.3227
     - ps
     - whole circuit, core extracted
     - missed (stretch)
   * - energy
     - supply energy per pulse at 1 Gb/s, schematic
     - at most 8
     - 5.498
     - 5.498
     - 5.498
     - pJ
     - whole circuit, core extracted
     - met
   * - energy_stretch
     - stretch bound on the same energy
     - at most 4
     - 5.498
     - 5.498
     - 5.498
     - pJ
     - whole circuit, core extracted
     - missed (stretch)
   * - model_psd
     - continuous PSD of the real-number model for a 1024-bit PRBS at 1 Gb/s, mean pulse removed, 1 MHz bins, widths from the extracted core
     - at most -41.3
     - -52.44
     - -47.91
     - -45.96
     - dBm/MHz
     - model, parameters from the extracted core
     - met
   * - model_agreement
     - model's spectral peak frequency against the transistors' at the same corner, magnitude
     - at most 5
     - 0.096
     - 0.197
     - 1.462
     - %
     - model, parameters from the extracted core
     - met
   * - function_bpsk
     - BPSK symbols at 1 Gb/s with the wrong sign or no pulse, modulator and generator on transistors, every corner
     - at most 0
     - 
     - 
     - 
     - 
     - none
     - not built, pending
   * - function_ppm
     - PPM symbols at 500 Mb/s in the wrong slot or missing, modulator and generator on transistors, every corner
     - at most 0
     - 
     - 
     - 
     - 
     - none
     - not built, pending
   * - logic_bench
     - symbols that the modulator's self-checking bench decodes wrongly, every mode
     - at most 0
     - 
     - 
     - 
     - 
     - none
     - not built, pending
   * - logic_reset
     - modulator outputs unknown under and after reset, RTL and synthesised netlist
     - at most 0
     - 
     - 
     - 
     - 
     - none
     - not built, pending
   * - logic_setup_slow
     - worst setup slack of the routed modulator at the slow Liberty corner
     - at least 0
     - 
     - 
     - 
     - ns
     - none
     - not built, pending
   * - logic_hold_slow
     - worst hold slack of the routed modulator at the slow Liberty corner
     - at least 0
     - 
     - 
     - 
     - ns
     - none
     - not built, pending
   * - logic_setup_fast
     - worst setup slack of the routed modulator at the fast Liberty corner
     - at least 0
     - 
     - 
     - 
     - ns
     - none
     - not built, pending
   * - logic_hold_fast
     - worst hold slack of the routed modulator at the fast Liberty corner
     - at least 0
     - 
     - 
     - 
     - ns
     - none
     - not built, pending
   * - logic_routing
     - violations left after detailed routing of the modulator
     - at most 0
     - 
     - 
     - 
     - 
     - none
     - not built, pending
   * - ones_bandwidth
     - -10 dB band of a one after a long run of ones
     - at least 500
     - 5633
     - 5888
     - 6058
     - MHz
     - whole circuit, core extracted
     - met
   * - ones_low_edge
     - lower -10 dB edge of a one after a long run of ones
     - at least 3.1
     - 3.399
     - 3.57
     - 3.57
     - GHz
     - whole circuit, core extracted
     - met
   * - ones_high_edge
     - upper -10 dB edge of a one after a long run of ones
     - at most 10.6
     - 9.123
     - 9.458
     - 9.458
     - GHz
     - whole circuit, core extracted
     - met
   * - ones_low_band_rejection
     - peak over the level below 3.1 GHz, one after a long run of ones
     - at least 12
     - 12.98
     - 15.24
     - 15.24
     - dB
     - whole circuit, core extracted
     - met
   * - ones_amplitude
     - peak-to-peak on 50 ohm of a one after a long run of ones
     - at least 200
     - 248.8
     - 396.3
     - 468.6
     - mV
     - whole circuit, core extracted
     - met
   * - ones_ringing
     - ringing of a one after a long run of ones
     - at most 10
     - 0.1435
     - 0.2906
     - 0.6573
     - %
     - whole circuit, core extracted
     - met
   * - net_charge
     - net over total charge of one pulse on the 50 ohm load, core bench
     - -5 to 5
     - -3.759
     - 0.722
     - 0.722
     - %
     - whole circuit, core extracted
     - met
   * - core_amplitude
     - peak-to-peak of an isolated pulse on the 50 ohm load from the drawn core alone, its tap inputs driven by kit inverters one trimmed stage delay apart, extracted
     - at least 200
     - 249.7
     - 404.5
     - 479
     - mV
     - core extracted
     - met


Model figures
-------------

Printed by the model bench. The mask margin is against the indoor UWB emission mask, and the lines at multiples of 1 GHz are the mean pulse's, recorded and not bound.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - psd_max_dbm_mhz
     - -47.914
     - -52.443
     - -45.958
   * - psd_max_ghz
     - 6.485
     - 6.485
     - 6.485
   * - psd_margin_db
     - 6.614
     - 11.143
     - 4.658
   * - mask_margin_db
     - -12.349
     - -9.000
     - -13.682
   * - mask_worst_ghz
     - 1.485
     - 1.514
     - 1.485
   * - fpk_model_ghz
     - 6.317
     - 6.118
     - 6.159
   * - fpk_transistor_ghz
     - 6.330
     - 6.209
     - 6.153
   * - fpk_error_pct
     - 0.197
     - 1.462
     - 0.096
   * - vpp_model_mv
     - 426.500
     - 260.100
     - 517.900
   * - vpp_transistor_mv
     - 399.400
     - 248.700
     - 472.300
   * - r_out_ohm
     - 47.580
     - 47.330
     - 47.610
   * - c_out_ff
     - 160.600
     - 160.700
     - 160.600
   * - lobe_fit_error_pct
     - 2.680
     - 1.890
     - 4.400
   * - lobe_a_delay_ps
     - 326.200
     - 427.260
     - 285.240
   * - lobe_a_rise_ps
     - 68.220
     - 94.090
     - 96.990
   * - lobe_a_fall_ps
     - 126.080
     - 94.230
     - 114.810
   * - lobe_a_amp_ma
     - 2.254
     - 1.330
     - 2.928
   * - lobe_a_shape
     - 1.975
     - 1.592
     - 5.097
   * - lobe_b_delay_ps
     - 406.020
     - 500.220
     - 373.860
   * - lobe_b_rise_ps
     - 75.240
     - 76.030
     - 75.170
   * - lobe_b_fall_ps
     - 132.970
     - 129.560
     - 146.900
   * - lobe_b_amp_ma
     - -6.257
     - -3.605
     - -6.983
   * - lobe_b_shape
     - 1.762
     - 1.861
     - 1.228
   * - lobe_c_delay_ps
     - 471.150
     - 565.920
     - 436.260
   * - lobe_c_rise_ps
     - 120.440
     - 117.410
     - 145.110
   * - lobe_c_fall_ps
     - 91.590
     - 92.940
     - 96.560
   * - lobe_c_amp_ma
     - 9.073
     - 5.100
     - 11.391
   * - lobe_c_shape
     - 5.098
     - 5.295
     - 5.977
   * - lobe_d_delay_ps
     - 538.150
     - 634.570
     - 511.980
   * - lobe_d_rise_ps
     - 138.440
     - 142.000
     - 120.150
   * - lobe_d_fall_ps
     - 70.470
     - 69.930
     - 65.760
   * - lobe_d_amp_ma
     - -2.938
     - -1.661
     - -2.703
   * - lobe_d_shape
     - 3.965
     - 4.297
     - 4.128
   * - line_1ghz_dbm
     - -38.010
     - -41.890
     - -36.680
   * - line_2ghz_dbm
     - -38.840
     - -41.410
     - -38.260
   * - line_3ghz_dbm
     - -40.200
     - -40.640
     - -37.970
   * - line_4ghz_dbm
     - -28.870
     - -32.150
     - -26.200
   * - line_5ghz_dbm
     - -24.080
     - -27.990
     - -21.680
   * - line_6ghz_dbm
     - -22.300
     - -26.640
     - -20.190
   * - line_7ghz_dbm
     - -22.650
     - -27.360
     - -20.890
   * - line_8ghz_dbm
     - -24.900
     - -29.780
     - -23.630
   * - line_9ghz_dbm
     - -29.130
     - -33.670
     - -28.730
   * - line_10ghz_dbm
     - -35.500
     - -38.780
     - -37.000
   * - line_11ghz_dbm
     - -42.290
     - -45.290
     - -42.340
   * - line_12ghz_dbm
     - -45.320
     - -53.830
     - -40.840


Energy parts
------------

From the energy bench (a stream of ones at 1 Gb/s, bench bias included) and the core bench.

.. list-table::
   :header-rows: 1

   * - part at tt
     - pJ
   * - whole circuit, energy per pulse
     - 5.498
   * - standing current (bias, references, replicas, idle output devices)
     - 0.659
   * - switching
     - 4.839
   * - mintx_core alone on its bench, energy per pulse
     - 1.671


Jitter parts
------------

Printed by the jitter bench: each stage's .noise at its switching point over its edge slew, and the share of its bias nodes, summed in power.

.. list-table::
   :header-rows: 1

   * - part (ps rms)
     - tt
     - slow
     - fast
   * - jitter_rms_ps
     - 0.2833
     - 0.3117
     - 0.3227
   * - part_edge1_ps
     - 0.0606
     - 0.0776
     - 0.0552
   * - part_edge1_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_edge2_ps
     - 0.0333
     - 0.0440
     - 0.0263
   * - part_edge2_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_s0_ps
     - 0.0757
     - 0.0481
     - 0.1188
   * - part_s0_bias_ps
     - 0.0049
     - 0.0003
     - 0.0209
   * - part_s1_ps
     - 0.0920
     - 0.0716
     - 0.1094
   * - part_s1_bias_ps
     - 0.0062
     - 0.0004
     - 0.0202
   * - part_s2_ps
     - 0.0870
     - 0.0600
     - 0.1135
   * - part_s2_bias_ps
     - 0.0057
     - 0.0004
     - 0.0202
   * - part_s3_ps
     - 0.0946
     - 0.0730
     - 0.1066
   * - part_s3_bias_ps
     - 0.0064
     - 0.0004
     - 0.0196
   * - part_s4_ps
     - 0.0849
     - 0.0603
     - 0.1108
   * - part_s4_bias_ps
     - 0.0056
     - 0.0004
     - 0.0197
   * - part_tap4_ps
     - 0.0978
     - 0.0936
     - 0.0992
   * - part_tap4_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_gate_inv1_ps
     - 0.1137
     - 0.1512
     - 0.0945
   * - part_gate_inv1_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_gate_inv2_ps
     - 0.0867
     - 0.1205
     - 0.0683
   * - part_gate_inv2_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_nor_d_ps
     - 0.0665
     - 0.1250
     - 0.0484
   * - part_nor_d_bias_ps
     - 0.0003
     - 0.0012
     - 0.0001
   * - part_gate_d_ps
     - 0.0118
     - 0.0146
     - 0.0109
   * - part_out_d_ps
     - 0.0456
     - 0.0851
     - 0.0402


Skew samples
------------

Printed by the skew bench, one mismatch seed a sample at tt.

.. list-table::
   :header-rows: 1

   * - seed
     - skew (ps)
     - untrimmed (ps)
     - code N
     - code P
     - tau N (ps)
     - tau P (ps)
   * - 1
     - -1.685
     - -1.685
     - 010
     - 010
     - 68.10
     - 66.25
   * - 2
     - -2.330
     - -2.330
     - 010
     - 010
     - 68.83
     - 68.30
   * - 3
     - 2.548
     - 2.548
     - 010
     - 010
     - 68.97
     - 68.82
   * - 4
     - 0.707
     - 0.707
     - 010
     - 010
     - 68.04
     - 68.20
   * - 5
     - 2.626
     - 2.626
     - 010
     - 010
     - 69.95
     - 69.38
   * - 6
     - -2.866
     - -2.866
     - 010
     - 010
     - 71.01
     - 69.76
   * - 7
     - -0.595
     - -0.595
     - 010
     - 010
     - 70.45
     - 70.45
   * - 8
     - -5.752
     - -6.073
     - 011
     - 011
     - 65.79
     - 63.62
   * - 9
     - -2.844
     - -2.844
     - 010
     - 010
     - 69.99
     - 69.21
   * - 10
     - -4.116
     - -4.116
     - 010
     - 010
     - 68.85
     - 66.86
   * - 11
     - 0.319
     - 0.886
     - 011
     - 011
     - 62.83
     - 62.52
   * - 12
     - -0.933
     - -0.933
     - 010
     - 010
     - 69.36
     - 69.09
   * - 13
     - 2.595
     - 3.354
     - 011
     - 011
     - 62.88
     - 63.35
   * - 14
     - -1.914
     - -1.914
     - 010
     - 010
     - 71.90
     - 70.41
   * - 15
     - -1.037
     - -1.037
     - 010
     - 010
     - 70.51
     - 70.05
   * - 16
     - 0.652
     - 0.652
     - 010
     - 010
     - 69.13
     - 69.12
   * - 17
     - 2.208
     - 2.465
     - 011
     - 011
     - 62.37
     - 62.65
   * - 18
     - 0.372
     - 0.372
     - 010
     - 010
     - 68.01
     - 67.22
   * - 19
     - 0.930
     - 1.345
     - 011
     - 011
     - 63.59
     - 62.30
   * - 20
     - 2.879
     - 2.879
     - 010
     - 010
     - 67.76
     - 67.58
   * - 21
     - -0.891
     - -0.891
     - 010
     - 010
     - 69.66
     - 69.65
   * - 22
     - -0.303
     - 0.408
     - 011
     - 011
     - 63.57
     - 63.26
   * - 23
     - -2.712
     - -2.712
     - 010
     - 010
     - 72.87
     - 71.41
   * - 24
     - -2.052
     - -2.052
     - 010
     - 010
     - 69.91
     - 69.29
   * - 25
     - -4.318
     - -4.318
     - 010
     - 010
     - 67.02
     - 65.97
   * - 26
     - -0.150
     - 0.606
     - 011
     - 011
     - 63.08
     - 62.39
   * - 27
     - 1.657
     - 2.233
     - 011
     - 011
     - 63.24
     - 63.73
   * - 28
     - 4.548
     - 4.548
     - 010
     - 010
     - 68.75
     - 69.29
   * - 29
     - -1.175
     - -1.175
     - 010
     - 010
     - 69.51
     - 69.29
   * - 30
     - -2.926
     - -2.926
     - 010
     - 010
     - 69.60
     - 68.57


Stage delay by trim code
------------------------

Printed by the dline bench in the trim sweep (make window on commit e97d04e), the mean of the two lines, schematic.

.. list-table::
   :header-rows: 1

   * - code
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - 000
     - 97.8
     - 122.4
     - 91.7
   * - 001
     - 80.3
     - 103.1
     - 72.5
   * - 010
     - 69.3
     - 91.0
     - 60.5
   * - 011
     - 62.0
     - 82.9
     - 52.8
   * - 100
     - 56.5
     - 76.7
     - 47.1
   * - 101
     - 52.7
     - 72.4
     - 43.2
   * - 110
     - 49.8
     - 69.1
     - 40.3
   * - 111
     - 47.5
     - 66.4
     - 38.1
