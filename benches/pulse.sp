mintx pulse: one isolated one, load voltage for the spectrum
.include $ROOT/benches/fixture.spice

vpol pol_src 0 0
vdata data_src 0 pulse(0 {vdd} 19.96875n 62.5p 62.5p 437.5p 1u)

.save v(out) v(out_load)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 23n 18.9n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out_load)
echo "t_edge = 20e-9" > pulse_edge.txt
.endc
.end
