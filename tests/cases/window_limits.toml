[[spec]]
name = "spectrum_high_edge"
figure = "pulse.f10_hi_ghz"
max = 10.6

[[spec]]
name = "spectrum_low_band_rejection"
figure = "pulse.lf_reject_db"
min = 12

[[spec]]
name = "jitter_stretch"
figure = "jitter.jitter_rms_ps"
max = 0.2
stretch = true
