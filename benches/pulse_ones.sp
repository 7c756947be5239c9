mintx pulse_ones: an isolated one after a long run of ones, out and vmid at their settled all-ones levels
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/ones.spice

* 24 ones settle the output gates; the measured one follows a zero
vpol pol_src 0 0
vdata data_src data_mid pulse(0 {vdd} 19.96875n 62.5p 62.5p 437.5p 1n 24)
vlast data_mid 0 pulse(0 {vdd} 44.96875n 62.5p 62.5p 437.5p 1u 1)

* The AC coupling settles over microseconds, far longer than a run. The core's mean current in a
* long run of ones is therefore fed as DC, which puts out and vmid at their settled levels from the
* operating point on.
ishift 0 out {i_ones}

.save v(out) v(out_load)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 48n 43.9n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out_load)
echo "t_edge = 45e-9" > pulse_edge.txt
.endc
.end
