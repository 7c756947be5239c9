mintx pol_step: pol toggled with data idle, low and high, after a reference pulse
.include $ROOT/benches/fixture.spice

* reference one at 20 ns; pol edges at 22, 24 and 26 ns with data low and at 30 and 32 ns with data high.
* data rises at 28 ns while pol is high, which is the disabled direction.
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 20.46875n {vdd} 20.53125n 0
+ 27.96875n 0 28.03125n {vdd})
vpol pol_src 0 pwl(
+ 0 0 21.96875n 0 22.03125n {vdd} 23.96875n {vdd} 24.03125n 0
+ 25.96875n 0 26.03125n {vdd} 29.96875n {vdd} 30.03125n 0
+ 31.96875n 0 32.03125n {vdd})

.save v(out) v(out_load) v(data) v(pol)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 34n 18.9n
set wr_singlescale
set wr_vecnames
wrdata pol_step.txt v(out_load) v(data) v(pol)
echo 20e-9 reference > pol_step_events.txt
echo 22e-9 pol >> pol_step_events.txt
echo 24e-9 pol >> pol_step_events.txt
echo 26e-9 pol >> pol_step_events.txt
echo 28e-9 data >> pol_step_events.txt
echo 30e-9 pol >> pol_step_events.txt
echo 32e-9 pol >> pol_step_events.txt
.endc
.end
