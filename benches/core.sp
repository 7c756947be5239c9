mintx_core block bench

.param tau=69p tedge=37p t0=20n nbits=7

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vdrv vdrv 0 {vdd}
vss vss 0 0

* one isolated one at t0, then a train of ones from t0 + 3 ns
vn0 wn0 wn0x pulse(0 {vdd} {t0} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn0x wn0x 0 pulse(0 {vdd} {t0+3n} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vn1 wn1 wn1x pulse({vdd} 0 {t0+1*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn1x wn1x 0 pulse(0 {-vdd} {t0+3n+1*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vn2 wn2 wn2x pulse(0 {vdd} {t0+2*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn2x wn2x 0 pulse(0 {vdd} {t0+3n+2*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vn3 wn3 wn3x pulse({vdd} 0 {t0+3*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn3x wn3x 0 pulse(0 {-vdd} {t0+3n+3*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vp1 wp1 wp1x pulse({vdd} 0 {t0+1*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp1x wp1x 0 pulse(0 {-vdd} {t0+3n+1*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vp2 wp2 wp2x pulse(0 {vdd} {t0+2*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp2x wp2x 0 pulse(0 {vdd} {t0+3n+2*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vp3 wp3 wp3x pulse({vdd} 0 {t0+3*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp3x wp3x 0 pulse(0 {-vdd} {t0+3n+3*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})
vp4 wp4 wp4x pulse(0 {vdd} {t0+4*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp4x wp4x 0 pulse(0 {vdd} {t0+3n+4*tau} {tedge} {tedge} {0.5n-tedge} 1n {nbits})

* two kit inverters a tap, so the edges are real
.subckt tapdrive in tap vdd vss
xmn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmn2 tap mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmp2 tap mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
xdn0 wn0 bn0 vdrv vss tapdrive
xdn1 wn1 bn1 vdrv vss tapdrive
xdn2 wn2 bn2 vdrv vss tapdrive
xdn3 wn3 bn3 vdrv vss tapdrive
xdp1 wp1 bp1 vdrv vss tapdrive
xdp2 wp2 bp2 vdrv vss tapdrive
xdp3 wp3 bp3 vdrv vss tapdrive
xdp4 wp4 bp4 vdrv vss tapdrive

xcore bn0 bn1 bn2 bn3 bp1 bp2 bp3 bp4 out vdd vss mintx_core
xbias out vdd vss mintx_outbias

* pad, AC coupling and antenna port
cpad out 0 150f
cac out load 100p
rload load 0 50

.control
save v(load) v(out) v(vsrc) i(vsup) v(xcore.ga) v(xcore.gb) v(xcore.gc) v(xcore.gd)
tran 10p 30n 19n

* first pulse, isolated
meas tran base avg v(load) from=19.5n to=20n
meas tran vmax max v(load) from=20n to=20.9n
meas tran vmin min v(load) from=20n to=20.9n
meas tran tb min_at v(load) from=20n to=20.9n
let vpp_mv = (vmax - vmin) * 1e3
let win_a = tb - 120p
let win_d = tb + 240p
meas tran pa max v(load) from=$&win_a to=$&tb
meas tran ta max_at v(load) from=$&win_a to=$&tb
meas tran pc max v(load) from=$&tb to=$&win_d
meas tran tc max_at v(load) from=$&tb to=$&win_d
let win_d = tc + 120p
meas tran pd min v(load) from=$&tc to=$&win_d
meas tran td min_at v(load) from=$&tc to=$&win_d
let pk_a_mv = (pa - base) * 1e3
let pk_b_mv = (vmin - base) * 1e3
let pk_c_mv = (pc - base) * 1e3
let pk_d_mv = (pd - base) * 1e3
let ratio_ac = pk_a_mv / pk_c_mv
let ratio_db = pk_d_mv / pk_b_mv
let space_ab_ps = (tb - ta) * 1e12
let space_bc_ps = (tc - tb) * 1e12
let space_cd_ps = (td - tc) * 1e12

* lobe half-widths over the 69 ps stage delay
let half = base + (pa - base) / 2
let lo = ta - 60p
let hi = ta + 60p
meas tran al when v(load)=$&half cross=last from=$&lo to=$&ta
meas tran ar when v(load)=$&half cross=1 from=$&ta to=$&hi
let half = base + (vmin - base) / 2
let lo = tb - 60p
let hi = tb + 60p
meas tran bl when v(load)=$&half cross=last from=$&lo to=$&tb
meas tran br when v(load)=$&half cross=1 from=$&tb to=$&hi
let half = base + (pc - base) / 2
let lo = tc - 60p
let hi = tc + 60p
meas tran cl when v(load)=$&half cross=last from=$&lo to=$&tc
meas tran cr when v(load)=$&half cross=1 from=$&tc to=$&hi
let half = base + (pd - base) / 2
let lo = td - 60p
let hi = td + 60p
meas tran dl when v(load)=$&half cross=last from=$&lo to=$&td
meas tran dr when v(load)=$&half cross=1 from=$&td to=$&hi
let hw_a = (ar - al) / 69p
let hw_b = (br - bl) / 69p
let hw_c = (cr - cl) / 69p
let hw_d = (dr - dl) / 69p

* ringing after the energy centroid
let vsq = (v(load) - base) * (v(load) - base)
let tvsq = time * vsq
meas tran esum integ vsq from=20n to=20.95n
meas tran tsum integ tvsq from=20n to=20.95n
let tcen = tsum / esum
let tring = tcen + 0.7n
let vdev = abs(v(load) - base)
meas tran vpk max vdev from=20n to=20.95n
meas tran vring max vdev from=$&tring to=22.9n
let ring_pct = 100 * vring / vpk

* triangle extrema at the output-device gates
meas tran tga min_at v(xcore.ga) from=20n to=20.9n
meas tran tgb max_at v(xcore.gb) from=20n to=20.9n
meas tran tgc min_at v(xcore.gc) from=20n to=20.9n
meas tran tgd max_at v(xcore.gd) from=20n to=20.9n
let skew_ps = (3 * tgb + tgd - tga - 3 * tgc) / 4 * 1e12

* charge balance and energy over four ones after two of warm-up
meas tran qnet integ v(load) from=25n to=29n
let vabs = abs(v(load))
meas tran qabs integ vabs from=25n to=29n
let imbalance_pct = 200 * qnet / qabs
let qnet_fc = qnet / 50 / 4 * 1e15
meas tran iidle avg i(vsup) from=19.2n to=20n
meas tran qsup integ i(vsup) from=25n to=29n
meas tran vsupply avg v(vsrc) from=19.2n to=20n
let energy_pj = -(qsup - iidle * 4n) * vsupply / 4 * 1e12
let idle_ua = -iidle * 1e6
meas tran outmid avg v(out) from=19.2n to=20n

echo "vpp_mv = $&vpp_mv"
echo "pk_a_mv = $&pk_a_mv"
echo "pk_b_mv = $&pk_b_mv"
echo "pk_c_mv = $&pk_c_mv"
echo "pk_d_mv = $&pk_d_mv"
echo "ratio_ac = $&ratio_ac"
echo "ratio_db = $&ratio_db"
echo "hw_a = $&hw_a"
echo "hw_b = $&hw_b"
echo "hw_c = $&hw_c"
echo "hw_d = $&hw_d"
echo "space_ab_ps = $&space_ab_ps"
echo "space_bc_ps = $&space_bc_ps"
echo "space_cd_ps = $&space_cd_ps"
echo "ring_pct = $&ring_pct"
echo "skew_ps = $&skew_ps"
echo "imbalance_pct = $&imbalance_pct"
echo "qnet_fc = $&qnet_fc"
echo "energy_pj = $&energy_pj"
echo "idle_ua = $&idle_ua"
echo "out_idle_v = $&outmid"
.endc
.end
