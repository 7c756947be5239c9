mintx func_bpsk: positive reference one, an idle bit and 16 BPSK bits at 1 Gb/s, whole circuit
.include $ROOT/benches/fixture.spice

* reference one at 20 ns with pol low, idle bit at 21 ns
* bits 0011 0101 1110 0010 from 22 ns: a one is a positive pulse (pol low), a zero a negative one (pol high)
* idle bit at 38 ns, in which pol returns low
* data is high in the first half of every bit, 50 ps edges
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {vdd} 20.46875n {vdd}
+ 20.53125n 0 21.96875n 0 22.03125n {vdd} 22.46875n {vdd}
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
+ 37.53125n 0)

* pol moves only while data is low, 0.6, 0.75 or 0.85 ns into the bit before
vpol pol_src 0 pwl(
+ 0 0 21.71875n 0 21.78125n {vdd} 23.56875n {vdd}
+ 23.63125n 0 25.81875n 0 25.88125n {vdd} 26.71875n {vdd}
+ 26.78125n 0 27.56875n 0 27.63125n {vdd} 28.81875n {vdd}
+ 28.88125n 0 32.71875n 0 32.78125n {vdd} 35.56875n {vdd}
+ 35.63125n 0 36.81875n 0 36.88125n {vdd} 38.56875n {vdd}
+ 38.63125n 0)

.save v(out) v(out_load) v(data) v(pol)

.control
op
let op_out = v(out)
echo "op_out_v = $&op_out"
tran 10p 39.2n 18.9n
set wr_singlescale
set wr_vecnames
wrdata func_bpsk.txt v(out_load) v(data) v(pol)

* pulse sign of each bit: 1 positive, -1 negative, 0 none
echo 20e-9 1 > func_bpsk_bits.txt
echo 21e-9 0 >> func_bpsk_bits.txt
echo 22e-9 -1 >> func_bpsk_bits.txt
echo 23e-9 -1 >> func_bpsk_bits.txt
echo 24e-9 1 >> func_bpsk_bits.txt
echo 25e-9 1 >> func_bpsk_bits.txt
echo 26e-9 -1 >> func_bpsk_bits.txt
echo 27e-9 1 >> func_bpsk_bits.txt
echo 28e-9 -1 >> func_bpsk_bits.txt
echo 29e-9 1 >> func_bpsk_bits.txt
echo 30e-9 1 >> func_bpsk_bits.txt
echo 31e-9 1 >> func_bpsk_bits.txt
echo 32e-9 1 >> func_bpsk_bits.txt
echo 33e-9 -1 >> func_bpsk_bits.txt
echo 34e-9 -1 >> func_bpsk_bits.txt
echo 35e-9 -1 >> func_bpsk_bits.txt
echo 36e-9 1 >> func_bpsk_bits.txt
echo 37e-9 -1 >> func_bpsk_bits.txt
echo 38e-9 0 >> func_bpsk_bits.txt
.endc
.end
