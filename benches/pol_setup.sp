mintx pol_setup: pol changed ever closer before a data edge, both directions
.include $ROOT/benches/fixture.spice

* a one every 2 ns from 20 ns, 50 ps edges
vdata data_src 0 pulse(0 {vdd} 19.96875n 62.5p 62.5p 437.5p 2n)

* from 22 ns each lead is tried twice, pol rising before one edge and falling before the next
* leads of 300, 200, 160, 130, 110, 90, 70, 50, 30 and 10 ps at the 50% points
vpol pol_src 0 pwl(
+ 0 0
+ 21.66875n 0 21.73125n {vdd}
+ 23.66875n {vdd} 23.73125n 0
+ 25.76875n 0 25.83125n {vdd}
+ 27.76875n {vdd} 27.83125n 0
+ 29.80875n 0 29.87125n {vdd}
+ 31.80875n {vdd} 31.87125n 0
+ 33.83875n 0 33.90125n {vdd}
+ 35.83875n {vdd} 35.90125n 0
+ 37.85875n 0 37.92125n {vdd}
+ 39.85875n {vdd} 39.92125n 0
+ 41.87875n 0 41.94125n {vdd}
+ 43.87875n {vdd} 43.94125n 0
+ 45.89875n 0 45.96125n {vdd}
+ 47.89875n {vdd} 47.96125n 0
+ 49.91875n 0 49.98125n {vdd}
+ 51.91875n {vdd} 51.98125n 0
+ 53.93875n 0 54.00125n {vdd}
+ 55.93875n {vdd} 56.00125n 0
+ 57.95875n 0 58.02125n {vdd}
+ 59.95875n {vdd} 60.02125n 0)

.save v(data) v(pol) v(xdut.bn0) v(xdut.bp0)

.control
op
tran 2p 61n 19n
set wr_singlescale
set wr_vecnames
wrdata pol_setup.txt v(data) v(pol) v(xdut.bn0) v(xdut.bp0)

* data edge, lead of pol before it in ps, pol at the edge
echo 20e-9 0 0 > pol_setup_events.txt
echo 22e-9 300 1 >> pol_setup_events.txt
echo 24e-9 300 0 >> pol_setup_events.txt
echo 26e-9 200 1 >> pol_setup_events.txt
echo 28e-9 200 0 >> pol_setup_events.txt
echo 30e-9 160 1 >> pol_setup_events.txt
echo 32e-9 160 0 >> pol_setup_events.txt
echo 34e-9 130 1 >> pol_setup_events.txt
echo 36e-9 130 0 >> pol_setup_events.txt
echo 38e-9 110 1 >> pol_setup_events.txt
echo 40e-9 110 0 >> pol_setup_events.txt
echo 42e-9 90 1 >> pol_setup_events.txt
echo 44e-9 90 0 >> pol_setup_events.txt
echo 46e-9 70 1 >> pol_setup_events.txt
echo 48e-9 70 0 >> pol_setup_events.txt
echo 50e-9 50 1 >> pol_setup_events.txt
echo 52e-9 50 0 >> pol_setup_events.txt
echo 54e-9 30 1 >> pol_setup_events.txt
echo 56e-9 30 0 >> pol_setup_events.txt
echo 58e-9 10 1 >> pol_setup_events.txt
echo 60e-9 10 0 >> pol_setup_events.txt
.endc
.end
