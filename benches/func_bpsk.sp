mintx func_bpsk: reference one, idle bit and 16 BPSK bits at 1 Gb/s, whole circuit
.include $ROOT/benches/fixture.spice

* positive reference one at 20 ns with pol low; idle bit at 21 ns (pol high, data high at 21.5 ns);
* bits 0010 1000 1110 1010 from 22 ns, a one positive and a zero negative; pol low at 38 ns
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 20.46875n {vdd} 20.53125n 0 21.46875n 0 21.53125n {vdd}
+ 21.96875n {vdd} 22.03125n 0 22.46875n 0 22.53125n {vdd} 22.96875n {vdd} 23.03125n 0 23.96875n 0 24.03125n {vdd}
+ 24.96875n {vdd} 25.03125n 0 25.96875n 0 26.03125n {vdd} 26.96875n {vdd} 27.03125n 0 27.46875n 0 27.53125n {vdd}
+ 27.96875n {vdd} 28.03125n 0 28.46875n 0 28.53125n {vdd} 28.96875n {vdd} 29.03125n 0 29.96875n 0 30.03125n {vdd}
+ 30.46875n {vdd} 30.53125n 0 30.96875n 0 31.03125n {vdd} 31.46875n {vdd} 31.53125n 0 31.96875n 0 32.03125n {vdd}
+ 32.96875n {vdd} 33.03125n 0 33.96875n 0 34.03125n {vdd} 34.96875n {vdd} 35.03125n 0 35.96875n 0 36.03125n {vdd}
+ 36.96875n {vdd} 37.03125n 0)
vpol pol_src 0 pwl(
+ 0 0 20.96875n 0 21.03125n {vdd} 23.96875n {vdd} 24.03125n 0 24.96875n 0 25.03125n {vdd}
+ 25.96875n {vdd} 26.03125n 0 26.96875n 0 27.03125n {vdd} 29.96875n {vdd} 30.03125n 0 32.96875n 0 33.03125n {vdd}
+ 33.96875n {vdd} 34.03125n 0 34.96875n 0 35.03125n {vdd} 35.96875n {vdd} 36.03125n 0 36.96875n 0 37.03125n {vdd}
+ 37.96875n {vdd} 38.03125n 0)

.save v(out) v(out_load) v(data) v(pol)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 39.5n 18.9n
set wr_singlescale
set wr_vecnames
wrdata func_bpsk.txt v(out_load) v(data) v(pol)
echo 20e-9 1 > func_bpsk_bits.txt
echo 21e-9 0 >> func_bpsk_bits.txt
echo 22e-9 -1 >> func_bpsk_bits.txt
echo 23e-9 -1 >> func_bpsk_bits.txt
echo 24e-9 1 >> func_bpsk_bits.txt
echo 25e-9 -1 >> func_bpsk_bits.txt
echo 26e-9 1 >> func_bpsk_bits.txt
echo 27e-9 -1 >> func_bpsk_bits.txt
echo 28e-9 -1 >> func_bpsk_bits.txt
echo 29e-9 -1 >> func_bpsk_bits.txt
echo 30e-9 1 >> func_bpsk_bits.txt
echo 31e-9 1 >> func_bpsk_bits.txt
echo 32e-9 1 >> func_bpsk_bits.txt
echo 33e-9 -1 >> func_bpsk_bits.txt
echo 34e-9 1 >> func_bpsk_bits.txt
echo 35e-9 -1 >> func_bpsk_bits.txt
echo 36e-9 1 >> func_bpsk_bits.txt
echo 37e-9 -1 >> func_bpsk_bits.txt
echo 38e-9 0 >> func_bpsk_bits.txt
.endc
.end
