mintx_core block bench
.include $ROOT/build/netlist/mintx_outbias.spice
.include $ROOT/spice/trim.spice

* taps one trimmed stage delay of the corner apart
.param tau={corner_id == 1 ? tau_slow : corner_id == 2 ? tau_fast : tau_tt} tedge=37p t0=20n nones=36
.csparam tau={tau} t0={t0} nones={nones}

vsup vsrc 0 {vdd}
rsup vsrc vdd 1
vdrv vdrv 0 {vdd}
vss vss 0 0

* replica bias as the bias block delivers it
iqp 0 iq_p 4u
iqn iq_n 0 4u

* one isolated one at t0, then a run of ones from t0 + 3 ns
vn0 wn0 wn0x pulse(0 {vdd} {t0} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn0x wn0x 0 pulse(0 {vdd} {t0+3n} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vn1 wn1 wn1x pulse({vdd} 0 {t0+1*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn1x wn1x 0 pulse(0 {-vdd} {t0+3n+1*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vn2 wn2 wn2x pulse(0 {vdd} {t0+2*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn2x wn2x 0 pulse(0 {vdd} {t0+3n+2*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vn3 wn3 wn3x pulse({vdd} 0 {t0+3*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vn3x wn3x 0 pulse(0 {-vdd} {t0+3n+3*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vp1 wp1 wp1x pulse({vdd} 0 {t0+1*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp1x wp1x 0 pulse(0 {-vdd} {t0+3n+1*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vp2 wp2 wp2x pulse(0 {vdd} {t0+2*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp2x wp2x 0 pulse(0 {vdd} {t0+3n+2*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vp3 wp3 wp3x pulse({vdd} 0 {t0+3*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp3x wp3x 0 pulse(0 {-vdd} {t0+3n+3*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})
vp4 wp4 wp4x pulse(0 {vdd} {t0+4*tau} {tedge} {tedge} {0.5n-tedge} 1n 1)
vp4x wp4x 0 pulse(0 {vdd} {t0+3n+4*tau} {tedge} {tedge} {0.5n-tedge} 1n {nones})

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

* vcore reads the current that the core delivers into out
xcore bn0 bn1 bn2 bn3 bp1 bp2 bp3 bp4 iq_p iq_n core vdd vss mintx_core
vcore core out 0
xbias out vdd vss mintx_outbias

* pad, AC coupling and antenna port
cpad out 0 150f
cac out load 100p
rload load 0 50

.control
save v(load) v(out) v(vsrc) i(vsup) i(vcore) v(iq_p) v(iq_n)
save v(xcore.ga) v(xcore.gb) v(xcore.gc) v(xcore.gd)
tran 5p 60n 19n

* a measure that fails leaves its sentinel, and its figures are not printed
let unset = -1e30
let base = unset
let vmax = unset
let vmin = unset
let tb = unset
let pa = unset
let ta = unset
let pc = unset
let tc = unset
let pd = unset
let td = unset

* isolated pulse
meas tran base avg v(load) from=19.5n to=20n
meas tran vmax max v(load) from=20n to=20.9n
meas tran vmin min v(load) from=20n to=20.9n
meas tran tb min_at v(load) from=20n to=20.9n
if (vmax > unset) & (vmin > unset)
  let vpp_mv = (vmax - vmin) * 1e3
  echo "vpp_mv = $&vpp_mv"
end

* lobes around the deepest one, B
let win_a = tb - 120p
let win_d = tb + 240p
meas tran pa max v(load) from=$&win_a to=$&tb
meas tran ta max_at v(load) from=$&win_a to=$&tb
meas tran pc max v(load) from=$&tb to=$&win_d
meas tran tc max_at v(load) from=$&tb to=$&win_d
let win_d = tc + 120p
meas tran pd min v(load) from=$&tc to=$&win_d
meas tran td min_at v(load) from=$&tc to=$&win_d
if (pa > unset) & (vmin > unset) & (pc > unset) & (pd > unset) & (base > unset)
  let pk_a_mv = (pa - base) * 1e3
  let pk_b_mv = (vmin - base) * 1e3
  let pk_c_mv = (pc - base) * 1e3
  let pk_d_mv = (pd - base) * 1e3
  let ratio_ac = pk_a_mv / pk_c_mv
  let ratio_db = pk_d_mv / pk_b_mv
  echo "pk_a_mv = $&pk_a_mv"
  echo "pk_b_mv = $&pk_b_mv"
  echo "pk_c_mv = $&pk_c_mv"
  echo "pk_d_mv = $&pk_d_mv"
  echo "ratio_ac = $&ratio_ac"
  echo "ratio_db = $&ratio_db"
end
if (ta > unset) & (tb > unset) & (tc > unset) & (td > unset)
  let space_ab_ps = (tb - ta) * 1e12
  let space_bc_ps = (tc - tb) * 1e12
  let space_cd_ps = (td - tc) * 1e12
  echo "space_ab_ps = $&space_ab_ps"
  echo "space_bc_ps = $&space_bc_ps"
  echo "space_cd_ps = $&space_cd_ps"
end

* lobe half-widths over tau
let al = unset
let ar = unset
let bl = unset
let br = unset
let cl = unset
let cr = unset
let dl = unset
let dr = unset
let half = base + (pa - base) / 2
let lo = ta - 70p
let hi = ta + 70p
meas tran al when v(load)=$&half cross=last from=$&lo to=$&ta
meas tran ar when v(load)=$&half cross=1 from=$&ta to=$&hi
let half = base + (vmin - base) / 2
let lo = tb - 70p
let hi = tb + 70p
meas tran bl when v(load)=$&half cross=last from=$&lo to=$&tb
meas tran br when v(load)=$&half cross=1 from=$&tb to=$&hi
let half = base + (pc - base) / 2
let lo = tc - 70p
let hi = tc + 70p
meas tran cl when v(load)=$&half cross=last from=$&lo to=$&tc
meas tran cr when v(load)=$&half cross=1 from=$&tc to=$&hi
let half = base + (pd - base) / 2
let lo = td - 70p
let hi = td + 70p
meas tran dl when v(load)=$&half cross=last from=$&lo to=$&td
meas tran dr when v(load)=$&half cross=1 from=$&td to=$&hi
if (al > unset) & (ar > unset)
  let hw_a = (ar - al) / tau
  echo "hw_a = $&hw_a"
end
if (bl > unset) & (br > unset)
  let hw_b = (br - bl) / tau
  echo "hw_b = $&hw_b"
end
if (cl > unset) & (cr > unset)
  let hw_c = (cr - cl) / tau
  echo "hw_c = $&hw_c"
end
if (dl > unset) & (dr > unset)
  let hw_d = (dr - dl) / tau
  echo "hw_d = $&hw_d"
end

* ringing after the energy centroid
let esum = unset
let tsum = unset
let vpk = unset
let vring = unset
let vsq = (v(load) - base) * (v(load) - base)
let tvsq = time * vsq
meas tran esum integ vsq from=20n to=20.95n
meas tran tsum integ tvsq from=20n to=20.95n
let tring = tsum / esum + 0.7n
let vdev = abs(v(load) - base)
meas tran vpk max vdev from=20n to=20.95n
meas tran vring max vdev from=$&tring to=22.9n
if (esum > unset) & (tsum > unset) & (vpk > unset) & (vring > unset)
  let ring_pct = 100 * vring / vpk
  echo "ring_pct = $&ring_pct"
end

* triangle tips and releases at the output-device gates
let ida = unset
let idb = unset
let idc = unset
let idd = unset
let tipa = unset
let tipb = unset
let tipc = unset
let tipd = unset
let tga = unset
let tgb = unset
let tgc = unset
let tgd = unset
meas tran ida avg v(xcore.ga) from=19.5n to=20n
meas tran idb avg v(xcore.gb) from=19.5n to=20n
meas tran idc avg v(xcore.gc) from=19.5n to=20n
meas tran idd avg v(xcore.gd) from=19.5n to=20n
meas tran tipa min v(xcore.ga) from=20n to=20.9n
meas tran tipb max v(xcore.gb) from=20n to=20.9n
meas tran tipc min v(xcore.gc) from=20n to=20.9n
meas tran tipd max v(xcore.gd) from=20n to=20.9n
meas tran tga min_at v(xcore.ga) from=20n to=20.9n
meas tran tgb max_at v(xcore.gb) from=20n to=20.9n
meas tran tgc min_at v(xcore.gc) from=20n to=20.9n
meas tran tgd max_at v(xcore.gd) from=20n to=20.9n
if (tga > unset) & (tgb > unset) & (tgc > unset) & (tgd > unset)
  let skew_ps = (3 * tgb + tgd - tga - 3 * tgc) / 4 * 1e12
  echo "skew_ps = $&skew_ps"
end
let rla = unset
let rlb = unset
let rlc = unset
let rld = unset
let level = ida + 0.1 * (tipa - ida)
meas tran rla when v(xcore.ga)=$&level rise=1 from=$&tga to=22.9n
let level = idb + 0.1 * (tipb - idb)
meas tran rlb when v(xcore.gb)=$&level fall=1 from=$&tgb to=22.9n
let level = idc + 0.1 * (tipc - idc)
meas tran rlc when v(xcore.gc)=$&level rise=1 from=$&tgc to=22.9n
let level = idd + 0.1 * (tipd - idd)
meas tran rld when v(xcore.gd)=$&level fall=1 from=$&tgd to=22.9n
if (rla > unset) & (tga > unset) & (tipa > unset) & (ida > unset)
  let release_a_ps = (rla - tga) * 1e12
  echo "release_a_ps = $&release_a_ps"
end
if (rlb > unset) & (tgb > unset) & (tipb > unset) & (idb > unset)
  let release_b_ps = (rlb - tgb) * 1e12
  echo "release_b_ps = $&release_b_ps"
end
if (rlc > unset) & (tgc > unset) & (tipc > unset) & (idc > unset)
  let release_c_ps = (rlc - tgc) * 1e12
  echo "release_c_ps = $&release_c_ps"
end
if (rld > unset) & (tgd > unset) & (tipd > unset) & (idd > unset)
  let release_d_ps = (rld - tgd) * 1e12
  echo "release_d_ps = $&release_d_ps"
end

* charge balance and energy over four ones after two of warm-up
let qnet = unset
let qabs = unset
let iidle = unset
let qsup = unset
let vsupply = unset
let outmid = unset
let vqp = unset
let vqn = unset
meas tran qnet integ v(load) from=25n to=29n
let vabs = abs(v(load))
meas tran qabs integ vabs from=25n to=29n
if (qnet > unset) & (qabs > unset)
  let imbalance_pct = 200 * qnet / qabs
  let qnet_fc = qnet / 50 / 4 * 1e15
  echo "qnet_fc = $&qnet_fc"
  echo "imbalance_pct = $&imbalance_pct"
end
meas tran iidle avg i(vsup) from=19.2n to=20n
meas tran qsup integ i(vsup) from=25n to=29n
meas tran vsupply avg v(vsrc) from=19.2n to=20n
meas tran outmid avg v(out) from=19.2n to=20n
meas tran vqp avg v(iq_p) from=19.2n to=20n
meas tran vqn avg v(iq_n) from=19.2n to=20n

* the replica currents come from vdd through the bias block
if (qsup > unset) & (vsupply > unset)
  let energy_pj = (-qsup + 8u * 4n) * vsupply / 4 * 1e12
  echo "energy_pj = $&energy_pj"
end
if iidle > unset
  let idle_ua = -iidle * 1e6
  echo "idle_ua = $&idle_ua"
end
if outmid > unset
  echo "out_idle_v = $&outmid"
end
if (vqp > unset) & (vqn > unset)
  echo "iq_p_v = $&vqp"
  echo "iq_n_v = $&vqn"
end

* end of the run of ones, after its last pulse
let tlast = t0 + 3n + (nones - 1) * 1n
let tend = tlast + 0.95n
let tfirst = tlast - 9n
let tstop = tlast + 1n
let gaend = unset
let gbend = unset
let gcend = unset
let gdend = unset
let outend = unset
let iones = unset
let lmax = unset
let lmin = unset
meas tran gaend find v(xcore.ga) at=$&tend
meas tran gbend find v(xcore.gb) at=$&tend
meas tran gcend find v(xcore.gc) at=$&tend
meas tran gdend find v(xcore.gd) at=$&tend
meas tran outend find v(out) at=$&tend
meas tran iones avg i(vcore) from=$&tfirst to=$&tstop
meas tran lmax max v(load) from=$&tlast to=$&tend
meas tran lmin min v(load) from=$&tlast to=$&tend
if (gaend > unset) & (gbend > unset) & (gcend > unset) & (gdend > unset)
  echo "gate_a_ones_v = $&gaend"
  echo "gate_b_ones_v = $&gbend"
  echo "gate_c_ones_v = $&gcend"
  echo "gate_d_ones_v = $&gdend"
end
if outend > unset
  echo "out_ones_v = $&outend"
end
if iones > unset
  let i_ones_ua = iones * 1e6
  echo "i_ones_ua = $&i_ones_ua"
end
if (lmax > unset) & (lmin > unset)
  let vpp_ones_mv = (lmax - lmin) * 1e3
  echo "vpp_ones_mv = $&vpp_ones_mv"
end
.endc
.end
