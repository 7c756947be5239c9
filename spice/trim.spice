* trim codes by corner (corner_id 0 tt, 1 slow, 2 fast), each nearest the centre of its line's and
* corner's stage-delay window in doc/tau_window.rst; a larger code gives more starving current and a shorter
* stage delay
.param code_n_tt=2 code_p_tt=2
.param code_n_slow=6 code_p_slow=6
.param code_n_fast=1 code_p_fast=1

* stage delay at each corner's code, from the same sweep; the core bench spaces its taps by it
.param tau_tt=69.0p tau_slow=69.0p tau_fast=72.1p

* The LSB exceeds half the window, so the window less one LSB is empty, and the skew search keeps
* the codes whose stage delays (ps) lie inside both lines' typical windows.
.param skew_tau_lo=61.61 skew_tau_hi=76.40

* a sweep sets code_at to run both lines at one code
.param code_at=-1
.param code_n={code_at >= 0 ? code_at : corner_id == 1 ? code_n_slow : corner_id == 2 ? code_n_fast : code_n_tt}
.param code_p={code_at >= 0 ? code_at : corner_id == 1 ? code_p_slow : corner_id == 2 ? code_p_fast : code_p_tt}
