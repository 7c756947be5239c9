mintx pulse_neg: an isolated one with pol low, then one with pol high, load voltage for the spectrum
.include $ROOT/benches/fixture.spice

* ones at 20 ns (pol low) and 23 ns (pol high), pol raised in the second half of the bit at 21 ns
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 20.46875n {vdd} 20.53125n 0
+ 22.96875n 0 23.03125n {vdd} 23.46875n {vdd} 23.53125n 0)
vpol pol_src 0 pwl(0 0 21.46875n 0 21.53125n {vdd})

.save v(out) v(out_load)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 26n 18.9n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out_load)
echo "t_edge = 23e-9" > pulse_edge.txt
echo "t_edge = 20e-9" > pulse_reference.txt
echo "polarity = -1" > pulse_polarity.txt
.endc
.end
