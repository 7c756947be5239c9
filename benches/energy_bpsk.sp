mintx energy_bpsk: 16 BPSK bits at 1 Gb/s after four of warm-up, supply energy per pulse
.include $ROOT/benches/fixture.spice

* bits 1001 from 20 ns (warm-up), then 1001 1101 0001 0110 from 24 ns
* every bit is a pulse, positive for a one (pol low) and negative for a zero (pol high)
* pol moves 0.25 ns before the data edge, 50 ps edges
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 20.46875n {vdd}
+ 20.53125n 0 20.96875n 0 21.03125n {vdd} 21.46875n {vdd}
+ 21.53125n 0 21.96875n 0 22.03125n {vdd} 22.46875n {vdd}
+ 22.53125n 0 22.96875n 0 23.03125n {vdd} 23.46875n {vdd}
+ 23.53125n 0 23.96875n 0 24.03125n {vdd} 24.46875n {vdd}
+ 24.53125n 0 24.96875n 0 25.03125n {vdd} 25.46875n {vdd}
+ 25.53125n 0 25.96875n 0 26.03125n {vdd} 26.46875n {vdd}
+ 26.53125n 0 26.96875n 0 27.03125n {vdd} 27.46875n {vdd}
+ 27.53125n 0 27.96875n 0 28.03125n {vdd} 28.46875n {vdd}
+ 28.53125n 0 28.96875n 0 29.03125n {vdd} 29.46875n {vdd}
+ 29.53125n 0 29.96875n 0 30.03125n {vdd} 30.46875n {vdd}
+ 30.53125n 0 30.96875n 0 31.03125n {vdd} 31.46875n {vdd}
+ 31.53125n 0 31.96875n 0 32.03125n {vdd} 32.46875n {vdd}
+ 32.53125n 0 32.96875n 0 33.03125n {vdd} 33.46875n {vdd}
+ 33.53125n 0 33.96875n 0 34.03125n {vdd} 34.46875n {vdd}
+ 34.53125n 0 34.96875n 0 35.03125n {vdd} 35.46875n {vdd}
+ 35.53125n 0 35.96875n 0 36.03125n {vdd} 36.46875n {vdd}
+ 36.53125n 0 36.96875n 0 37.03125n {vdd} 37.46875n {vdd}
+ 37.53125n 0 37.96875n 0 38.03125n {vdd} 38.46875n {vdd}
+ 38.53125n 0 38.96875n 0 39.03125n {vdd} 39.46875n {vdd}
+ 39.53125n 0)
vpol pol_src 0 pwl(
+ 0 0 20.71875n 0 20.78125n {vdd} 22.71875n {vdd}
+ 22.78125n 0 24.71875n 0 24.78125n {vdd} 26.71875n {vdd}
+ 26.78125n 0 29.71875n 0 29.78125n {vdd} 30.71875n {vdd}
+ 30.78125n 0 31.71875n 0 31.78125n {vdd} 34.71875n {vdd}
+ 34.78125n 0 35.71875n 0 35.78125n {vdd} 36.71875n {vdd}
+ 36.78125n 0 38.71875n 0 38.78125n {vdd})

.save v(out) v(vsup) i(vsup)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 40.2n 19n
* 24 ns to 40 ns holds the 16 bits, and the bench bias current is added at vdd
meas tran q_supply integ i(vsup) from=24n to=40n
meas tran v_supply avg v(vsup) from=24n to=40n
let energy_bpsk_pj = (-q_supply + 16e-9*20e-6)*v_supply/16*1e12
echo "energy_bpsk_pj = $&energy_bpsk_pj"
.endc
.end
