* mean current from the core into out in a long run of ones, by corner (corner_id 0 tt, 1 slow, 2 fast)
* written by benches/ones.py from the core bench (make ones), not by hand
.param i_ones_tt=7.3730e-06 i_ones_slow=-4.5492e-06 i_ones_fast=-9.3078e-06
.param i_ones={corner_id == 1 ? i_ones_slow : corner_id == 2 ? i_ones_fast : i_ones_tt}
