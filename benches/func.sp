mintx func: 16-bit RZ-OOK pattern at 1 Gb/s, whole circuit
.include $ROOT/benches/fixture.spice

* pattern 0100 1101 0001 1101, bit k starts at 20 ns + k ns, 50 ps edges
vpol pol_src 0 0
vdata data_src 0 pwl(
+ 0 0 20.96875n 0 21.03125n {vdd} 21.46875n {vdd}
+ 21.53125n 0 23.96875n 0 24.03125n {vdd} 24.46875n {vdd}
+ 24.53125n 0 24.96875n 0 25.03125n {vdd} 25.46875n {vdd}
+ 25.53125n 0 26.96875n 0 27.03125n {vdd} 27.46875n {vdd}
+ 27.53125n 0 30.96875n 0 31.03125n {vdd} 31.46875n {vdd}
+ 31.53125n 0 31.96875n 0 32.03125n {vdd} 32.46875n {vdd}
+ 32.53125n 0 32.96875n 0 33.03125n {vdd} 33.46875n {vdd}
+ 33.53125n 0 34.96875n 0 35.03125n {vdd} 35.46875n {vdd}
+ 35.53125n 0)

.save v(out) v(out_load)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 37.5n 18.9n
set wr_singlescale
set wr_vecnames
wrdata func.txt v(out_load)
echo 20e-9 0 > func_bits.txt
echo 21e-9 1 >> func_bits.txt
echo 22e-9 0 >> func_bits.txt
echo 23e-9 0 >> func_bits.txt
echo 24e-9 1 >> func_bits.txt
echo 25e-9 1 >> func_bits.txt
echo 26e-9 0 >> func_bits.txt
echo 27e-9 1 >> func_bits.txt
echo 28e-9 0 >> func_bits.txt
echo 29e-9 0 >> func_bits.txt
echo 30e-9 0 >> func_bits.txt
echo 31e-9 1 >> func_bits.txt
echo 32e-9 1 >> func_bits.txt
echo 33e-9 1 >> func_bits.txt
echo 34e-9 0 >> func_bits.txt
echo 35e-9 1 >> func_bits.txt
.endc
.end
