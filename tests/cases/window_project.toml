include = "signoff/mintx.limits.toml"

[[spec]]
name = "neg_high_edge"
figure = "pulse_neg.f10_hi_ghz"
max = 10.6

[[spec]]
name = "neg_low_band_rejection"
figure = "pulse_neg.lf_reject_db"
min = 12

[[spec]]
name = "pol_match"
figure = "pulse_neg.pol_match"
min = 0.95

[[spec]]
name = "ones_high_edge"
figure = "pulse_ones.f10_hi_ghz"
max = 9.0
