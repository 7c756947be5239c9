mintx pol_step: pol toggled with data high and with data idle, after a reference pulse
.include $ROOT/benches/fixture.spice

* ones at 20, 23 and 26 ns with pol low and at 29 and 32 ns with pol high, 50 ps edges
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 20.46875n {vdd}
+ 20.53125n 0 22.96875n 0 23.03125n {vdd} 23.46875n {vdd}
+ 23.53125n 0 25.96875n 0 26.03125n {vdd} 26.46875n {vdd}
+ 26.53125n 0 28.96875n 0 29.03125n {vdd} 29.46875n {vdd}
+ 29.53125n 0 31.96875n 0 32.03125n {vdd} 32.46875n {vdd}
+ 32.53125n 0)

* pol rises at 26.25 ns and falls at 32.25 ns while data is high, then toggles with data idle at 34 and 36 ns
* the latch holds pol while the edge is high, so the ones at 26 and 32 ns must match those at 23 and 29 ns
vpol pol_src 0 pwl(
+ 0 0 26.21875n 0 26.28125n {vdd} 32.21875n {vdd}
+ 32.28125n 0 33.96875n 0 34.03125n {vdd} 35.96875n {vdd}
+ 36.03125n 0)

.save v(out) v(out_load) v(data) v(pol) v(xdut.e_n) v(xdut.e_p)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 38n 18.9n
set wr_singlescale
set wr_vecnames
wrdata pol_step.txt v(out_load) v(data) v(pol) v(xdut.e_n) v(xdut.e_p)

* a hold is judged against the pulse before it, a pol edge against its own level
echo 20e-9 reference > pol_step_events.txt
echo 23e-9 pulse >> pol_step_events.txt
echo 26e-9 hold >> pol_step_events.txt
echo 29e-9 pulse >> pol_step_events.txt
echo 32e-9 hold >> pol_step_events.txt
echo 34e-9 pol >> pol_step_events.txt
echo 36e-9 pol >> pol_step_events.txt
.endc
.end
