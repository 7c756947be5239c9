* trim codes by corner (corner_id 0 tt, 1 slow, 2 fast)
* a larger code gives more starving current and a shorter stage delay
.param code_n_tt=3 code_p_tt=3
.param code_n_slow=6 code_p_slow=6
.param code_n_fast=2 code_p_fast=2

* a sweep sets code_at to run both lines at one code
.param code_at=-1
.param code_n={code_at >= 0 ? code_at : corner_id == 1 ? code_n_slow : corner_id == 2 ? code_n_fast : code_n_tt}
.param code_p={code_at >= 0 ? code_at : corner_id == 1 ? code_p_slow : corner_id == 2 ? code_p_fast : code_p_tt}
