mintx energy_bpsk: 16 BPSK bits at 1 Gb/s after four of warm-up, supply energy per pulse
.include $ROOT/benches/fixture.spice

* one idle bit at 20 ns enters BPSK: pol takes the first bit's polarity, and data moves to the level
* opposite the first trigger in the middle of the bit
* bits from 21 ns: 0110 (warm-up), then 1001 1101 0001 1010, 50 ps edges
* a one rises with pol low, a zero falls with pol high; data returns mid-bit only before a repeat
vpol pol_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 21.96875n {vdd}
+ 22.03125n 0 23.96875n 0 24.03125n {vdd} 24.96875n {vdd}
+ 25.03125n 0 25.96875n 0 26.03125n {vdd} 27.96875n {vdd}
+ 28.03125n 0 30.96875n 0 31.03125n {vdd} 31.96875n {vdd}
+ 32.03125n 0 32.96875n 0 33.03125n {vdd} 35.96875n {vdd}
+ 36.03125n 0 37.96875n 0 38.03125n {vdd} 38.96875n {vdd}
+ 39.03125n 0 39.96875n 0 40.03125n {vdd})
vdata data_src 0 pwl(
+ 0 0 20.46875n 0 20.53125n {vdd} 20.96875n {vdd}
+ 21.03125n 0 21.96875n 0 22.03125n {vdd} 22.46875n {vdd}
+ 22.53125n 0 22.96875n 0 23.03125n {vdd} 23.96875n {vdd}
+ 24.03125n 0 24.96875n 0 25.03125n {vdd} 25.96875n {vdd}
+ 26.03125n 0 26.46875n 0 26.53125n {vdd} 26.96875n {vdd}
+ 27.03125n 0 27.96875n 0 28.03125n {vdd} 28.46875n {vdd}
+ 28.53125n 0 28.96875n 0 29.03125n {vdd} 29.46875n {vdd}
+ 29.53125n 0 29.96875n 0 30.03125n {vdd} 30.96875n {vdd}
+ 31.03125n 0 31.96875n 0 32.03125n {vdd} 32.96875n {vdd}
+ 33.03125n 0 33.46875n 0 33.53125n {vdd} 33.96875n {vdd}
+ 34.03125n 0 34.46875n 0 34.53125n {vdd} 34.96875n {vdd}
+ 35.03125n 0 35.96875n 0 36.03125n {vdd} 36.46875n {vdd}
+ 36.53125n 0 36.96875n 0 37.03125n {vdd} 37.96875n {vdd}
+ 38.03125n 0 38.96875n 0 39.03125n {vdd} 39.96875n {vdd}
+ 40.03125n 0)

.save v(out) v(vsup) i(vsup)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 41.2n 19n
* 25 ns to 41 ns holds the 16 bits; the bench bias current is added at vdd
meas tran q_supply integ i(vsup) from=25n to=41n
meas tran v_supply avg v(vsup) from=25n to=41n
let energy_bpsk_pj = (-q_supply + 16e-9*20e-6)*v_supply/16*1e12
echo "energy_bpsk_pj = $&energy_bpsk_pj"
.endc
.end
