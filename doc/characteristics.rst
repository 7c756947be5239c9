.. written by python3 -m mintx.characteristics from make signoff on commit 9e5e306, 2026-12-21; do not edit

Electrical characteristics
--------------------------

Written by ``python3 -m mintx.characteristics`` from make signoff on commit 9e5e306, 2026-12-21. Min and max are over tt, slow and fast,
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
     - 5638
     - 5858
     - 5985
     - MHz
     - whole circuit, core extracted
     - met
   * - spectrum_low_edge
     - lowest frequency at which the isolated pulse's spectrum reaches -10 dB of its peak
     - at least 3.1
     - 3.522
     - 3.644
     - 3.644
     - GHz
     - whole circuit, core extracted
     - met
   * - spectrum_high_edge
     - highest frequency at which the isolated pulse's spectrum reaches -10 dB of its peak
     - at most 10.6
     - 9.208
     - 9.502
     - 9.507
     - GHz
     - whole circuit, core extracted
     - met
   * - spectrum_low_band_rejection
     - spectral peak over the highest level anywhere below 3.1 GHz
     - at least 12
     - 13.49
     - 14.12
     - 14.67
     - dB
     - whole circuit, core extracted
     - met
   * - amplitude
     - peak-to-peak voltage of an isolated pulse on the 50 ohm load, extracted core
     - at least 200
     - 233.2
     - 383.2
     - 459.1
     - mV
     - whole circuit, core extracted
     - met
   * - ringing
     - largest excursion from 0.7 ns after the pulse centre on, as a share of the pulse's peak
     - at most 10
     - 0.1993
     - 0.3993
     - 0.9326
     - %
     - whole circuit, core extracted
     - met
   * - skew
     - positive against negative triangle path, each mismatch sample at its own best trim code, schematic
     - -5 to 5
     - -8.876
     - mean ± 3σ
     - 13.95
     - ps
     - whole circuit, core extracted
     - missed
   * - skew_untrimmed
     - the same skew at the typical trim code, reported and not bound
     - -5 to 5
     - -9.135
     - mean ± 3σ
     - 14.64
     - ps
     - whole circuit, core extracted
     - missed (stretch)
   * - jitter
     - pulse-centre jitter, an estimate from each stage's .noise at its switching point over its edge slew, schematic
     - at most 0.5
     - 0.2947
     - 0.2947
     - 0.3291
     - ps
     - whole circuit, core extracted
     - met
   * - jitter_stretch
     - stretch bound on the same estimate
     - at most 0.2
     - 0.2947
     - 0.2947
     - 0.3291
     - ps
     - whole circuit, core extracted
     - missed (stretch)
   * - energy
     - supply energy per pulse at 1 Gb/s, schematic
     - at most 8
     - 4.087
     - 4.087
     - 4.087
     - pJ
     - whole circuit, core extracted
     - met
   * - energy_stretch
     - stretch bound on the same energy
     - at most 4
     - 4.087
     - 4.087
     - 4.087
     - pJ
     - whole circuit, core extracted
     - missed (stretch)
   * - model_psd
     - continuous PSD of the real-number model for a 1024-bit PRBS at 1 Gb/s, mean pulse removed, 1 MHz bins, widths from the extracted core
     - at most -41.3
     - -53.05
     - -48.36
     - -46.41
     - dBm/MHz
     - model, parameters from the extracted core
     - met
   * - model_agreement
     - model's spectral peak frequency against the transistors' at the same corner, magnitude
     - at most 5
     - 0.176
     - 0.373
     - 1.841
     - %
     - model, parameters from the extracted core
     - met
   * - function_bpsk
     - BPSK symbols at 1 Gb/s with the wrong sign or no pulse, modulator and generator on transistors, every corner
     - at most 0
     - 0
     - 0
     - 0
     - 
     - whole circuit, core extracted
     - met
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
     - 0
     - 0
     - 0
     - 
     - mintx_mod RTL around the model, Verilator
     - met
   * - logic_reset
     - modulator outputs unknown under and after reset, RTL and synthesised netlist
     - at most 0
     - 0
     - 0
     - 0
     - 
     - RTL and synthesised netlist, Icarus
     - met
   * - logic_setup_slow
     - worst setup slack of the routed modulator at the slow Liberty corner
     - at least 0
     - 0.0331
     - 0.0331
     - 0.0331
     - ns
     - routed mintx_mod, OpenSTA
     - met
   * - logic_hold_slow
     - worst hold slack of the routed modulator at the slow Liberty corner
     - at least 0
     - 0.0674
     - 0.0674
     - 0.0674
     - ns
     - routed mintx_mod, OpenSTA
     - met
   * - logic_setup_fast
     - worst setup slack of the routed modulator at the fast Liberty corner
     - at least 0
     - 0.3404
     - 0.3404
     - 0.3404
     - ns
     - routed mintx_mod, OpenSTA
     - met
   * - logic_hold_fast
     - worst hold slack of the routed modulator at the fast Liberty corner
     - at least 0
     - 0.1407
     - 0.1407
     - 0.1407
     - ns
     - routed mintx_mod, OpenSTA
     - met
   * - logic_routing
     - violations left after detailed routing of the modulator
     - at most 0
     - 0
     - 0
     - 0
     - 
     - routed mintx_mod, OpenSTA
     - met
   * - ones_bandwidth
     - -10 dB band of a one after a long run of ones
     - at least 500
     - 5604
     - 5831
     - 5969
     - MHz
     - whole circuit, core extracted
     - met
   * - ones_low_edge
     - lower -10 dB edge of a one after a long run of ones
     - at least 3.1
     - 3.512
     - 3.62
     - 3.62
     - GHz
     - whole circuit, core extracted
     - met
   * - ones_high_edge
     - upper -10 dB edge of a one after a long run of ones
     - at most 10.6
     - 9.134
     - 9.451
     - 9.481
     - GHz
     - whole circuit, core extracted
     - met
   * - ones_low_band_rejection
     - peak over the level below 3.1 GHz, one after a long run of ones
     - at least 12
     - 13.87
     - 14.24
     - 15.02
     - dB
     - whole circuit, core extracted
     - met
   * - ones_amplitude
     - peak-to-peak on 50 ohm of a one after a long run of ones
     - at least 200
     - 234
     - 381.2
     - 456
     - mV
     - whole circuit, core extracted
     - met
   * - ones_ringing
     - ringing of a one after a long run of ones
     - at most 10
     - 0.1808
     - 0.2902
     - 0.5866
     - %
     - whole circuit, core extracted
     - met
   * - neg_bandwidth
     - -10 dB band of the negative pulse
     - at least 500
     - 5687
     - 5900
     - 5937
     - MHz
     - whole circuit, core extracted
     - met
   * - neg_low_edge
     - lower -10 dB edge of the negative pulse
     - at least 3.1
     - 3.391
     - 3.569
     - 3.569
     - GHz
     - whole circuit, core extracted
     - met
   * - neg_high_edge
     - upper -10 dB edge of the negative pulse
     - at most 10.6
     - 9.226
     - 9.47
     - 9.47
     - GHz
     - whole circuit, core extracted
     - met
   * - neg_low_band_rejection
     - peak over the level below 3.1 GHz, negative pulse
     - at least 12
     - 12.7
     - 15.98
     - 15.98
     - dB
     - whole circuit, core extracted
     - met
   * - neg_amplitude
     - peak-to-peak on 50 ohm of the negative pulse
     - at least 200
     - 225.6
     - 376.7
     - 456.3
     - mV
     - whole circuit, core extracted
     - met
   * - neg_ringing
     - ringing of the negative pulse
     - at most 10
     - 0.2215
     - 0.4118
     - 0.8293
     - %
     - whole circuit, core extracted
     - met
   * - pol_match
     - correlation of the negative pulse with the negated positive one, each from its own data edge, no shift
     - at least 0.95
     - 0.983
     - 0.9871
     - 0.9871
     - 
     - whole circuit, core extracted
     - met
   * - pol_step
     - largest excursion on 50 ohm after a pol edge, with data idle or held high, over the reference pulse's peak-to-peak
     - at most 2
     - 0.5718
     - 0.5718
     - 0.8009
     - %
     - whole circuit, core extracted
     - met
   * - energy_bpsk
     - supply energy per pulse of a 1 Gb/s BPSK stream of both polarities
     - at most 8
     - 4.178
     - 4.178
     - 4.178
     - pJ
     - whole circuit, core extracted
     - met (stretch)
   * - model_agreement_neg
     - model's spectral peak frequency against the transistors' for the negative pulse, magnitude
     - at most 5
     - 0.102
     - 0.285
     - 1.491
     - %
     - model, parameters from the extracted core
     - met
   * - net_charge
     - net over total charge of one pulse on the 50 ohm load, core bench
     - -5 to 5
     - -3.896
     - 0.7479
     - 0.7479
     - %
     - whole circuit, core extracted
     - met
   * - core_amplitude
     - peak-to-peak of an isolated pulse on the 50 ohm load from the drawn core alone, its tap inputs driven by kit inverters one trimmed stage delay apart, extracted
     - at least 200
     - 249.1
     - 403.9
     - 478.5
     - mV
     - core extracted
     - met


Model figures
-------------

Printed by the model bench. The mask margin is against the indoor UWB emission mask, and the lines at multiples of 1 GHz are the mean pulse's, recorded and not bound. Lobes a to d are in time order, lobe_ for the positive pulse and lobe_neg_ for the negative one.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - psd_max_dbm_mhz
     - -48.361
     - -53.054
     - -46.407
   * - psd_max_ghz
     - 6.485
     - 6.485
     - 6.485
   * - psd_margin_db
     - 7.061
     - 11.754
     - 5.107
   * - mask_margin_db
     - -12.871
     - -9.471
     - -14.344
   * - mask_worst_ghz
     - 1.485
     - 1.514
     - 1.485
   * - fpk_model_ghz
     - 6.276
     - 6.082
     - 6.147
   * - fpk_transistor_ghz
     - 6.299
     - 6.196
     - 6.136
   * - fpk_error_pct
     - 0.373
     - 1.841
     - 0.176
   * - vpp_model_mv
     - 402.800
     - 240.700
     - 495.500
   * - vpp_transistor_mv
     - 384.000
     - 234.800
     - 459.700
   * - r_out_ohm
     - 46.520
     - 46.320
     - 46.510
   * - c_out_ff
     - 217.900
     - 218.300
     - 217.600
   * - lobe_fit_error_pct
     - 2.570
     - 2.200
     - 5.100
   * - lobe_a_delay_ps
     - 348.000
     - 477.870
     - 292.460
   * - lobe_a_rise_ps
     - 67.330
     - 108.270
     - 94.620
   * - lobe_a_fall_ps
     - 114.520
     - 88.880
     - 104.370
   * - lobe_a_amp_ma
     - 2.117
     - 1.229
     - 2.809
   * - lobe_a_shape
     - 1.786
     - 1.821
     - 4.478
   * - lobe_b_delay_ps
     - 428.240
     - 548.290
     - 374.060
   * - lobe_b_rise_ps
     - 76.190
     - 76.010
     - 76.020
   * - lobe_b_fall_ps
     - 127.870
     - 138.750
     - 135.640
   * - lobe_b_amp_ma
     - -6.192
     - -3.300
     - -7.667
   * - lobe_b_shape
     - 2.341
     - 1.993
     - 2.663
   * - lobe_c_delay_ps
     - 490.950
     - 613.310
     - 435.880
   * - lobe_c_rise_ps
     - 117.970
     - 114.640
     - 128.340
   * - lobe_c_fall_ps
     - 90.800
     - 98.180
     - 88.590
   * - lobe_c_amp_ma
     - 8.117
     - 5.113
     - 9.644
   * - lobe_c_shape
     - 4.938
     - 5.566
     - 4.432
   * - lobe_d_delay_ps
     - 563.940
     - 683.980
     - 515.980
   * - lobe_d_rise_ps
     - 131.090
     - 146.180
     - 119.050
   * - lobe_d_fall_ps
     - 69.360
     - 72.890
     - 61.610
   * - lobe_d_amp_ma
     - -2.951
     - -1.742
     - -3.464
   * - lobe_d_shape
     - 3.803
     - 4.366
     - 3.298
   * - fpk_model_neg_ghz
     - 6.363
     - 6.223
     - 6.197
   * - fpk_transistor_neg_ghz
     - 6.381
     - 6.317
     - 6.204
   * - fpk_error_neg_pct
     - 0.285
     - 1.491
     - 0.102
   * - vpp_model_neg_mv
     - 400.800
     - 238.100
     - 485.100
   * - vpp_transistor_neg_mv
     - 377.600
     - 226.700
     - 456.500
   * - lobe_neg_a_delay_ps
     - 353.990
     - 469.940
     - 303.260
   * - lobe_neg_a_rise_ps
     - 61.250
     - 65.800
     - 75.510
   * - lobe_neg_a_fall_ps
     - 147.120
     - 134.510
     - 138.700
   * - lobe_neg_a_amp_ma
     - -3.064
     - -1.475
     - -3.863
   * - lobe_neg_a_shape
     - 2.835
     - 2.573
     - 2.473
   * - lobe_neg_b_delay_ps
     - 423.570
     - 546.070
     - 368.770
   * - lobe_neg_b_rise_ps
     - 88.140
     - 76.100
     - 97.410
   * - lobe_neg_b_fall_ps
     - 131.650
     - 128.410
     - 112.400
   * - lobe_neg_b_amp_ma
     - 7.457
     - 4.258
     - 9.230
   * - lobe_neg_b_shape
     - 3.874
     - 2.339
     - 4.456
   * - lobe_neg_c_delay_ps
     - 493.050
     - 609.280
     - 443.390
   * - lobe_neg_c_rise_ps
     - 128.330
     - 121.230
     - 126.070
   * - lobe_neg_c_fall_ps
     - 83.780
     - 99.780
     - 101.900
   * - lobe_neg_c_amp_ma
     - -6.684
     - -4.611
     - -7.152
   * - lobe_neg_c_shape
     - 3.955
     - 4.677
     - 3.345
   * - lobe_neg_d_delay_ps
     - 562.880
     - 683.340
     - 503.780
   * - lobe_neg_d_rise_ps
     - 134.520
     - 137.140
     - 126.190
   * - lobe_neg_d_fall_ps
     - 74.380
     - 73.630
     - 75.990
   * - lobe_neg_d_amp_ma
     - 2.351
     - 1.505
     - 4.101
   * - lobe_neg_d_shape
     - 3.511
     - 4.037
     - 3.144
   * - line_1ghz_dbm
     - -37.700
     - -41.370
     - -36.280
   * - line_2ghz_dbm
     - -38.280
     - -41.360
     - -37.210
   * - line_3ghz_dbm
     - -43.780
     - -43.970
     - -40.570
   * - line_4ghz_dbm
     - -29.470
     - -32.980
     - -26.830
   * - line_5ghz_dbm
     - -24.460
     - -28.530
     - -22.130
   * - line_6ghz_dbm
     - -22.710
     - -27.220
     - -20.630
   * - line_7ghz_dbm
     - -23.150
     - -28.000
     - -21.350
   * - line_8ghz_dbm
     - -25.470
     - -30.410
     - -24.100
   * - line_9ghz_dbm
     - -29.670
     - -34.140
     - -29.060
   * - line_10ghz_dbm
     - -35.810
     - -39.130
     - -37.130
   * - line_11ghz_dbm
     - -43.660
     - -46.090
     - -53.410
   * - line_12ghz_dbm
     - -52.750
     - -57.330
     - -54.190


Modulator figures
-----------------

Printed by the flow bench (the routed mintx_mod, OpenSTA at each Liberty corner alone), the logic bench (mintx_mod around the model) and the reset bench (Icarus). None of them depends on the analog corner.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - value
   * - flow
     - setup_slack_slow_ns
     - 0.0331
   * - flow
     - hold_slack_slow_ns
     - 0.0674
   * - flow
     - setup_slack_fast_ns
     - 0.3404
   * - flow
     - hold_slack_fast_ns
     - 0.1407
   * - flow
     - drc_violations
     - 0
   * - flow
     - cell_count
     - 29
   * - flow
     - area_um2
     - 535.2
   * - flow
     - pol_arrival_slow_ns
     - 1.143
   * - flow
     - data_rise_min_slow_ns
     - 0.7466
   * - flow
     - data_rise_max_slow_ns
     - 0.8924
   * - flow
     - data_fall_max_slow_ns
     - 0.8145
   * - flow
     - pol_arrival_fast_ns
     - 0.772
   * - flow
     - data_rise_min_fast_ns
     - 0.3125
   * - flow
     - data_rise_max_fast_ns
     - 0.3733
   * - flow
     - data_fall_max_fast_ns
     - 0.3444
   * - flow
     - flow_setup_ws_ns
     - 0.0331
   * - flow
     - flow_hold_ws_ns
     - 0.06743
   * - logic
     - failures
     - 0
   * - logic
     - symbol_failures
     - 0
   * - logic
     - stray_slots
     - 0
   * - logic
     - pol_rule_violations
     - 0
   * - logic
     - data_edge_violations
     - 0
   * - logic
     - symbols
     - 447
   * - logic
     - symbols_ook
     - 124
   * - logic
     - symbols_bpsk
     - 145
   * - logic
     - symbols_ppm
     - 117
   * - logic
     - symbols_off
     - 61
   * - logic
     - slots
     - 579
   * - logic
     - pulses
     - 325
   * - logic
     - pulses_negative
     - 67
   * - logic
     - min_correlation
     - 0.9851
   * - reset
     - unknown_outputs
     - 0
   * - reset
     - unknown_outputs_rtl
     - 0
   * - reset
     - unknown_outputs_netlist
     - 0
   * - reset
     - netlist_mismatches
     - 0
   * - reset
     - reset_errors
     - 0
   * - reset
     - cycles
     - 420
   * - reset
     - netlist_cells
     - 17


Energy parts
------------

From the energy bench (a stream of ones at 1 Gb/s, bench bias included), the energy_bpsk bench (16 BPSK bits of both polarities) and the core bench.

.. list-table::
   :header-rows: 1

   * - part at tt
     - pJ
   * - whole circuit, energy per pulse
     - 4.087
   * - standing current (bias, references, replicas, idle output devices)
     - 0.761
   * - switching
     - 3.326
   * - whole circuit, BPSK stream, energy per pulse
     - 4.178
   * - mintx_core alone on its bench, energy per pulse
     - 1.667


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
     - 0.2947
     - 0.3291
     - 0.3184
   * - part_pos_edge1_ps
     - 0.0638
     - 0.0805
     - 0.0559
   * - part_pos_edge1_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_pos_edge2_ps
     - 0.0292
     - 0.0397
     - 0.0242
   * - part_pos_edge2_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_pos_pass_gate_ps
     - 0.0187
     - 0.0227
     - 0.0137
   * - part_pos_pass_gate_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_pos_s0_ps
     - 0.0614
     - 0.0537
     - 0.0723
   * - part_pos_s0_bias_ps
     - 0.0040
     - 0.0003
     - 0.0128
   * - part_pos_s1_ps
     - 0.0951
     - 0.0713
     - 0.1147
   * - part_pos_s1_bias_ps
     - 0.0064
     - 0.0004
     - 0.0211
   * - part_pos_s2_ps
     - 0.0861
     - 0.0596
     - 0.1116
   * - part_pos_s2_bias_ps
     - 0.0056
     - 0.0004
     - 0.0198
   * - part_pos_s3_ps
     - 0.0921
     - 0.0724
     - 0.1054
   * - part_pos_s3_bias_ps
     - 0.0062
     - 0.0004
     - 0.0194
   * - part_pos_s4_ps
     - 0.0847
     - 0.0597
     - 0.1099
   * - part_pos_s4_bias_ps
     - 0.0055
     - 0.0004
     - 0.0195
   * - part_pos_tap4_ps
     - 0.0788
     - 0.0748
     - 0.0844
   * - part_pos_tap4_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_pos_gate_inv1_ps
     - 0.1191
     - 0.1567
     - 0.0994
   * - part_pos_gate_inv1_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_pos_gate_inv2_ps
     - 0.0887
     - 0.1193
     - 0.0671
   * - part_pos_gate_inv2_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_pos_nor_d_ps
     - 0.0653
     - 0.1187
     - 0.0487
   * - part_pos_nor_d_bias_ps
     - 0.0003
     - 0.0011
     - 0.0001
   * - part_pos_gate_d_ps
     - 0.0121
     - 0.0144
     - 0.0116
   * - part_pos_out_d_ps
     - 0.0575
     - 0.0976
     - 0.0521
   * - part_neg_edge1_ps
     - 0.0616
     - 0.0722
     - 0.0581
   * - part_neg_edge1_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_neg_edge2_ps
     - 0.0229
     - 0.0261
     - 0.0201
   * - part_neg_edge2_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_neg_nand_e_ps
     - 0.0296
     - 0.0405
     - 0.0253
   * - part_neg_nand_e_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_neg_s0_ps
     - 0.0783
     - 0.0668
     - 0.0883
   * - part_neg_s0_bias_ps
     - 0.0052
     - 0.0004
     - 0.0162
   * - part_neg_s1_ps
     - 0.0856
     - 0.0588
     - 0.1134
   * - part_neg_s1_bias_ps
     - 0.0056
     - 0.0004
     - 0.0201
   * - part_neg_s2_ps
     - 0.0927
     - 0.0700
     - 0.1093
   * - part_neg_s2_bias_ps
     - 0.0062
     - 0.0004
     - 0.0201
   * - part_neg_s3_ps
     - 0.0857
     - 0.0594
     - 0.1125
   * - part_neg_s3_bias_ps
     - 0.0056
     - 0.0004
     - 0.0200
   * - part_neg_s4_ps
     - 0.0905
     - 0.0723
     - 0.1016
   * - part_neg_s4_bias_ps
     - 0.0061
     - 0.0004
     - 0.0187
   * - part_neg_tap4_ps
     - 0.0906
     - 0.0862
     - 0.0982
   * - part_neg_tap4_bias_ps
     - 0.0002
     - 0.0001
     - 0.0003
   * - part_neg_gate_inv1_ps
     - 0.1202
     - 0.1486
     - 0.1009
   * - part_neg_gate_inv1_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_neg_gate_inv2_ps
     - 0.1014
     - 0.1414
     - 0.0814
   * - part_neg_gate_inv2_bias_ps
     - 0.0001
     - 0.0001
     - 0.0001
   * - part_neg_nand_a_ps
     - 0.0719
     - 0.1308
     - 0.0510
   * - part_neg_nand_a_bias_ps
     - 0.0006
     - 0.0005
     - 0.0003
   * - part_neg_gate_a_ps
     - 0.0152
     - 0.0159
     - 0.0137
   * - part_neg_out_a_ps
     - 0.0694
     - 0.1109
     - 0.0542


Skew samples
------------

Printed by the skew bench, one mismatch seed a sample at tt. The skew and untrimmed columns are the worse polarity's, and each polarity is at its own line's best code.

.. list-table::
   :header-rows: 1

   * - seed
     - skew (ps)
     - untrimmed (ps)
     - positive (ps)
     - negative (ps)
     - code N
     - code P
     - tau N (ps)
     - tau P (ps)
   * - 1
     - 1.438
     - 1.438
     - 1.438
     - -1.380
     - 010
     - 010
     - 67.97
     - 68.45
   * - 2
     - 3.765
     - 3.765
     - 3.765
     - -0.050
     - 010
     - 011
     - 68.88
     - 61.97
   * - 3
     - -2.270
     - -2.270
     - 1.203
     - -2.270
     - 010
     - 010
     - 68.29
     - 68.32
   * - 4
     - 2.378
     - 2.830
     - 2.378
     - 0.567
     - 011
     - 010
     - 61.73
     - 69.50
   * - 5
     - 4.581
     - 5.181
     - 4.581
     - -0.629
     - 011
     - 011
     - 62.61
     - 62.42
   * - 6
     - 2.865
     - 3.224
     - 2.865
     - -0.002
     - 011
     - 010
     - 62.69
     - 69.87
   * - 7
     - 4.029
     - 4.029
     - 4.029
     - -1.049
     - 010
     - 010
     - 67.19
     - 66.06
   * - 8
     - 7.472
     - 7.472
     - 7.472
     - -0.478
     - 010
     - 011
     - 68.84
     - 62.36
   * - 9
     - 2.983
     - 3.480
     - 2.983
     - 0.167
     - 011
     - 010
     - 62.73
     - 69.94
   * - 10
     - 3.428
     - 3.883
     - 3.428
     - -2.675
     - 011
     - 010
     - 61.79
     - 68.77
   * - 11
     - 2.244
     - 2.839
     - 2.244
     - -1.649
     - 011
     - 011
     - 63.16
     - 62.86
   * - 12
     - 3.200
     - 3.623
     - 3.200
     - -1.700
     - 011
     - 011
     - 63.12
     - 62.72
   * - 13
     - -5.716
     - -5.935
     - 3.642
     - -5.716
     - 011
     - 011
     - 63.33
     - 63.45
   * - 14
     - 5.005
     - 5.720
     - 5.005
     - -0.923
     - 011
     - 011
     - 62.42
     - 62.19
   * - 15
     - 5.315
     - 5.315
     - 5.315
     - -1.902
     - 010
     - 011
     - 67.37
     - 61.96
   * - 16
     - 3.560
     - 3.560
     - 3.560
     - 0.516
     - 010
     - 010
     - 67.44
     - 69.10
   * - 17
     - -5.344
     - -5.469
     - 3.787
     - -5.344
     - 011
     - 011
     - 63.25
     - 64.09
   * - 18
     - 5.360
     - 5.921
     - 5.360
     - -1.133
     - 011
     - 011
     - 63.22
     - 62.99
   * - 19
     - 6.498
     - 6.889
     - 6.498
     - -2.765
     - 011
     - 011
     - 63.66
     - 63.60
   * - 20
     - 2.880
     - 2.880
     - 2.880
     - -0.473
     - 010
     - 010
     - 67.46
     - 68.59
   * - 21
     - 7.441
     - 7.441
     - 7.441
     - -3.839
     - 010
     - 011
     - 68.84
     - 63.45
   * - 22
     - -4.068
     - -4.068
     - 1.469
     - -4.068
     - 010
     - 010
     - 68.51
     - 69.61
   * - 23
     - 5.518
     - 5.518
     - 5.518
     - -1.469
     - 010
     - 010
     - 68.24
     - 67.38
   * - 24
     - 5.347
     - 5.816
     - 5.347
     - -1.556
     - 011
     - 011
     - 62.40
     - 62.34
   * - 25
     - 5.851
     - 6.365
     - 5.851
     - -1.470
     - 011
     - 011
     - 62.13
     - 62.59
   * - 26
     - -5.240
     - -5.429
     - 4.505
     - -5.240
     - 011
     - 011
     - 61.99
     - 61.90
   * - 27
     - 3.330
     - 3.330
     - 3.330
     - -2.731
     - 010
     - 010
     - 68.03
     - 68.40
   * - 28
     - 1.351
     - 1.931
     - 1.351
     - 0.758
     - 011
     - 010
     - 63.44
     - 71.56
   * - 29
     - 5.521
     - 6.109
     - 5.521
     - -3.871
     - 011
     - 011
     - 63.71
     - 63.46
   * - 30
     - -2.553
     - -2.791
     - 2.012
     - -2.553
     - 011
     - 011
     - 63.60
     - 63.15


Stage delay by trim code
------------------------

Printed by the dline bench in the trim sweep (make window on commit d2730a5), the mean of the two lines, schematic.

.. list-table::
   :header-rows: 1

   * - code
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - 000
     - 97.5
     - 122.4
     - 91.6
   * - 001
     - 79.9
     - 103.1
     - 72.1
   * - 010
     - 69.0
     - 90.9
     - 60.1
   * - 011
     - 61.7
     - 82.8
     - 52.3
   * - 100
     - 56.2
     - 76.5
     - 46.7
   * - 101
     - 52.5
     - 72.3
     - 42.9
   * - 110
     - 49.7
     - 69.0
     - 40.1
   * - 111
     - 47.4
     - 66.3
     - 37.9
