mintx energy: 20 ones at 1 Gb/s, supply energy per pulse over the last 16
.include $ROOT/benches/fixture.spice

vpol pol_src 0 0
vdata data_src 0 pulse(0 {vdd} 19.96875n 62.5p 62.5p 437.5p 1n)

.save v(out) v(vsup) i(vsup)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 40n 19n
* 24 ns to 40 ns holds ones 5 to 20; the bench bias current is added at vdd
meas tran q_supply integ i(vsup) from=24n to=40n
meas tran v_supply avg v(vsup) from=24n to=40n
let energy = (-q_supply + 16e-9*20e-6)*v_supply/16
let energy_pj = energy*1e12
echo "energy_pj = $&energy_pj"

* parts: the standing current before the first one, and the switching charge of each pulse
meas tran q_idle integ i(vsup) from=19.1n to=19.9n
let static_pj = (-q_idle/0.8e-9 + 20e-6)*v_supply*1e-9*1e12
let switching_pj = energy_pj - static_pj
echo "static_pj = $&static_pj"
echo "switching_pj = $&switching_pj"
.endc
.end
