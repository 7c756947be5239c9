mintx delay lines, stage delay, trim reach, taps and energy

* trim words of the corner
.include $ROOT/spice/trim.spice

* supply, with one sense source per cell
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsense_bias vdd vdd_bias 0
vsense_n vdd vdd_n 0
vsense_p vdd vdd_p 0
vsense_edge vdd vdd_edge 0
vsense_load vdd vdd_load 0

ibias 0 ibias 20u

* rz data at 1 Gb/s from 20 ns, 50 ps 10-90% edges, one source resistor per edge conditioner
vdata source 0 pulse(0 {vdd} 20n 62.5p 62.5p 437.5p 1n)
rdata_n source data_n 50
rdata_p source data_p 50

* trim words
vtn2 tn2s 0 {vdd * floor(code_n / 4)}
vtn1 tn1s 0 {vdd * (floor(code_n / 2) - 2 * floor(code_n / 4))}
vtn0 tn0s 0 {vdd * (code_n - 2 * floor(code_n / 2))}
rtn2 tn2s tn2 1k
rtn1 tn1s tn1 1k
rtn0 tn0s tn0 1k
vtp2 tp2s 0 {vdd * floor(code_p / 4)}
vtp1 tp1s 0 {vdd * (floor(code_p / 2) - 2 * floor(code_p / 4))}
vtp0 tp0s 0 {vdd * (code_p - 2 * floor(code_p / 2))}
rtp2 tp2s tp2 1k
rtp1 tp1s tp1 1k
rtp0 tp0s tp0 1k

* line N from an edge conditioner with pol low (e_n rises), line P from one with pol high (e_p falls)
vpol_high pol_high 0 {vdd}
xedge_n data_n 0 e_n idle_p vdd_edge 0 mintx_edge
xedge_p data_p pol_high idle_n e_p vdd_edge 0 mintx_edge
cw_e_n e_n 0 3f
cw_e_p e_p 0 3f
cw_idle_n idle_n 0 3f
cw_idle_p idle_p 0 3f

* bias, each replica output into a diode like the core's
xbias ibias iref_n iref_p iq_p0 iq_n0 iq_p1 iq_n1 vdd_bias 0 mintx_bias
cw_iref_n iref_n 0 7.5f
cw_iref_p iref_p 0 7.5f
xreplica_p0 iq_p0 iq_p0 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xreplica_n0 iq_n0 iq_n0 vdd_bias vdd_bias sg13_lv_pmos w=8u l=2u ng=1 m=1
xreplica_p1 iq_p1 iq_p1 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xreplica_n1 iq_n1 iq_n1 vdd_bias vdd_bias sg13_lv_pmos w=8u l=2u ng=1 m=1

xline_n e_n iref_n tn2 tn1 tn0 bn0 bn1 bn2 bn3 bn4 vdd_n 0 mintx_dline
xline_p e_p iref_p tp2 tp1 tp0 bp0 bp1 bp2 bp3 bp4 vdd_p 0 mintx_dline

* every tap carries two core chain inputs (or one and the end tap's dummy) and 25 um of wire
.subckt tapload in vdd vss
xmn1 out1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp1 out1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmn2 out2 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp2 out2 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
cwire in vss 3.75f
.ends
xload_n0 bn0 vdd_load 0 tapload
xload_n1 bn1 vdd_load 0 tapload
xload_n2 bn2 vdd_load 0 tapload
xload_n3 bn3 vdd_load 0 tapload
xload_n4 bn4 vdd_load 0 tapload
xload_p0 bp0 vdd_load 0 tapload
xload_p1 bp1 vdd_load 0 tapload
xload_p2 bp2 vdd_load 0 tapload
xload_p3 bp3 vdd_load 0 tapload
xload_p4 bp4 vdd_load 0 tapload

* line P's end-tap balancing caps, as in the top level
xbal_p4 bp4 0 cap_cmim w=1.95e-6 l=1.95e-6 m=1
xbal_p0 bp0 0 cap_cmim w=1.14e-6 l=1.14e-6 m=1

.control
save supply vdd source xline_n.n0 xline_n.n1 xline_n.n2 xline_n.n3 xline_n.n4
+ xline_p.n0 xline_p.n1 xline_p.n2 xline_p.n3 xline_p.n4 bn0 bn1 bn2 bn3 bn4 bp0 bp1 bp2 bp3 bp4
+ xline_n.vbn vsense_bias#branch vsense_n#branch vsense_p#branch
tran 1p 40n 0 10p
if length(time) < 100
  echo "transient failed"
  quit 1
end

let vsup = v(supply)[0]
set vsup_value = $&vsup
let vsup = $vsup_value
let vhalf = 0.5 * vsup
let start = 24n
let late = 24.5n

* stage delay over s1..s4, both edges
* each crossing is searched after the one before it, since the start of the
* window can still hold the previous edge of a slow line
* Line P takes the falling edge, so its stage 0 output rises where line N's falls.
meas tran nr0 when v(xline_n.n0)=$&vhalf fall=1 td=$&start
meas tran nr1 when v(xline_n.n1)=$&vhalf rise=1 td=$&nr0
meas tran nr2 when v(xline_n.n2)=$&vhalf fall=1 td=$&nr1
meas tran nr3 when v(xline_n.n3)=$&vhalf rise=1 td=$&nr2
meas tran nr4 when v(xline_n.n4)=$&vhalf fall=1 td=$&nr3
meas tran nf0 when v(xline_n.n0)=$&vhalf rise=1 td=$&late
meas tran nf1 when v(xline_n.n1)=$&vhalf fall=1 td=$&nf0
meas tran nf2 when v(xline_n.n2)=$&vhalf rise=1 td=$&nf1
meas tran nf3 when v(xline_n.n3)=$&vhalf fall=1 td=$&nf2
meas tran nf4 when v(xline_n.n4)=$&vhalf rise=1 td=$&nf3
let tau_n = 1e12 * (nr4 - nr0 + nf4 - nf0) / 8
echo "tau_n_ps = $&tau_n"
set tau_n = $&tau_n
meas tran pr0 when v(xline_p.n0)=$&vhalf rise=1 td=$&start
meas tran pr1 when v(xline_p.n1)=$&vhalf fall=1 td=$&pr0
meas tran pr2 when v(xline_p.n2)=$&vhalf rise=1 td=$&pr1
meas tran pr3 when v(xline_p.n3)=$&vhalf fall=1 td=$&pr2
meas tran pr4 when v(xline_p.n4)=$&vhalf rise=1 td=$&pr3
meas tran pf0 when v(xline_p.n0)=$&vhalf fall=1 td=$&late
meas tran pf1 when v(xline_p.n1)=$&vhalf rise=1 td=$&pf0
meas tran pf2 when v(xline_p.n2)=$&vhalf fall=1 td=$&pf1
meas tran pf3 when v(xline_p.n3)=$&vhalf rise=1 td=$&pf2
meas tran pf4 when v(xline_p.n4)=$&vhalf fall=1 td=$&pf3
let tau_p = 1e12 * (pr4 - pr0 + pf4 - pf0) / 8
echo "tau_p_ps = $&tau_p"
set tau_p = $&tau_p

* stages whose output rises (the windows of the NANDs) and falls (the NORs)
let up_n = 1e12 * (nr1 - nr0 + nr3 - nr2 + nf2 - nf1 + nf4 - nf3) / 4
let down_n = 2 * tau_n - up_n
echo "tau_n_rising_ps = $&up_n"
echo "tau_n_falling_ps = $&down_n"
let up_p = 1e12 * (pr2 - pr1 + pr4 - pr3 + pf1 - pf0 + pf3 - pf2) / 4
let down_p = 2 * tau_p - up_p
echo "tau_p_rising_ps = $&up_p"
echo "tau_p_falling_ps = $&down_p"

* start of each line, data edge to stage 0 output
meas tran data_rise when v(source)=$&vhalf rise=1 td=$&start
let start_n = 1e12 * (nr0 - data_rise)
let start_p = 1e12 * (pr0 - data_rise)
echo "start_n_ps = $&start_n"
echo "start_p_ps = $&start_p"

* tap buffer delay, stage output to tap output
meas tran tapr0 when v(bn0)=$&vhalf rise=1 td=$&nr0
meas tran tapf0 when v(bn0)=$&vhalf fall=1 td=$&nf0
let tap0 = 1e12 * (tapr0 - nr0 + tapf0 - nf0) / 2
meas tran tapr1 when v(bn1)=$&vhalf fall=1 td=$&nr1
meas tran tapf1 when v(bn1)=$&vhalf rise=1 td=$&nf1
let tap1 = 1e12 * (tapr1 - nr1 + tapf1 - nf1) / 2
meas tran tapr2 when v(bn2)=$&vhalf rise=1 td=$&nr2
meas tran tapf2 when v(bn2)=$&vhalf fall=1 td=$&nf2
let tap2 = 1e12 * (tapr2 - nr2 + tapf2 - nf2) / 2
meas tran tapr3 when v(bn3)=$&vhalf fall=1 td=$&nr3
meas tran tapf3 when v(bn3)=$&vhalf rise=1 td=$&nf3
let tap3 = 1e12 * (tapr3 - nr3 + tapf3 - nf3) / 2
meas tran tapr4 when v(bn4)=$&vhalf rise=1 td=$&nr4
meas tran tapf4 when v(bn4)=$&vhalf fall=1 td=$&nf4
let tap4 = 1e12 * (tapr4 - nr4 + tapf4 - nf4) / 2
compose taps values $&tap0 $&tap1 $&tap2 $&tap3 $&tap4
let tap_mean = mean(taps)
let tap_spread = vecmax(taps) - vecmin(taps)
echo "tap_delay_ps = $&tap_mean"
echo "tap_spread_ps = $&tap_spread"
meas tran tapp0 when v(bp0)=$&vhalf fall=1 td=$&pr0
meas tran tapq0 when v(bp0)=$&vhalf rise=1 td=$&pf0
let tap0 = 1e12 * (tapp0 - pr0 + tapq0 - pf0) / 2
meas tran tapp1 when v(bp1)=$&vhalf rise=1 td=$&pr1
meas tran tapq1 when v(bp1)=$&vhalf fall=1 td=$&pf1
let tap1 = 1e12 * (tapp1 - pr1 + tapq1 - pf1) / 2
meas tran tapp2 when v(bp2)=$&vhalf fall=1 td=$&pr2
meas tran tapq2 when v(bp2)=$&vhalf rise=1 td=$&pf2
let tap2 = 1e12 * (tapp2 - pr2 + tapq2 - pf2) / 2
meas tran tapp3 when v(bp3)=$&vhalf rise=1 td=$&pr3
meas tran tapq3 when v(bp3)=$&vhalf fall=1 td=$&pf3
let tap3 = 1e12 * (tapp3 - pr3 + tapq3 - pf3) / 2
meas tran tapp4 when v(bp4)=$&vhalf fall=1 td=$&pr4
meas tran tapq4 when v(bp4)=$&vhalf rise=1 td=$&pf4
let tap4 = 1e12 * (tapp4 - pr4 + tapq4 - pf4) / 2
compose taps values $&tap0 $&tap1 $&tap2 $&tap3 $&tap4
let tap_mean = mean(taps)
let tap_spread = vecmax(taps) - vecmin(taps)
echo "tap_delay_p_ps = $&tap_mean"
echo "tap_spread_p_ps = $&tap_spread"

* each tap's time from the rising data edge, and line P's lead over line N at tap 0
let at_n0 = 1e12 * (tapr0 - data_rise)
let at_n4 = 1e12 * (tapr4 - data_rise)
let at_p0 = 1e12 * (tapp0 - data_rise)
let at_p4 = 1e12 * (tapp4 - data_rise)
let tap0_offset = at_p0 - at_n0
echo "tap0_n_ps = $&at_n0"
echo "tap4_n_ps = $&at_n4"
echo "tap0_p_ps = $&at_p0"
echo "tap4_p_ps = $&at_p4"
echo "tap0_p_after_n_ps = $&tap0_offset"

* settling, last stage from its 50% crossing to within 5% of its rail, and the
* latency from the data edge to that crossing
let low = 0.05 * vsup
let high = 0.95 * vsup
meas tran settle_r when v(xline_n.n4)=$&low fall=1 td=$&nr4
meas tran settle_f when v(xline_n.n4)=$&high rise=1 td=$&nf4
let settle_rise = 1e12 * (settle_r - nr4)
let settle_fall = 1e12 * (settle_f - nf4)
compose settles values $&settle_rise $&settle_fall
let settle = vecmax(settles)
echo "settle_ps = $&settle"
let latency = 1e12 * (nf4 - late)
echo "latency_ps = $&latency"
meas tran vbn_max max v(xline_n.vbn) from=$&start to=40n
meas tran vbn_min min v(xline_n.vbn) from=$&start to=40n
let ripple = 1e3 * (vbn_max - vbn_min)
echo "vbn_ripple_mv = $&ripple"

* energy per pulse over 16 ones after 4 of warm-up, bench bias current included
meas tran q_bias integ i(vsense_bias) from=$&start to=40n
meas tran q_n integ i(vsense_n) from=$&start to=40n
meas tran q_p integ i(vsense_p) from=$&start to=40n
let e_bias = 1e12 * vsup * (q_bias + 20u * 16n) / 16
let e_n = 1e12 * vsup * q_n / 16
let e_p = 1e12 * vsup * q_p / 16
echo "energy_bias_pj = $&e_bias"
echo "energy_line_n_pj = $&e_n"
echo "energy_line_p_pj = $&e_p"

* trim reach, code 000
alter vtn0 dc = 0
alter vtn1 dc = 0
alter vtn2 dc = 0
alter vtp0 dc = 0
alter vtp1 dc = 0
alter vtp2 dc = 0
tran 1p 27n 0 10p
if length(time) < 100
  echo "transient failed"
  quit 1
end
let vsup = $vsup_value
let vhalf = 0.5 * vsup
let start = 24n
let late = 24.5n
meas tran nr0 when v(xline_n.n0)=$&vhalf fall=1 td=$&start
meas tran nr1 when v(xline_n.n1)=$&vhalf rise=1 td=$&nr0
meas tran nr2 when v(xline_n.n2)=$&vhalf fall=1 td=$&nr1
meas tran nr3 when v(xline_n.n3)=$&vhalf rise=1 td=$&nr2
meas tran nr4 when v(xline_n.n4)=$&vhalf fall=1 td=$&nr3
meas tran nf0 when v(xline_n.n0)=$&vhalf rise=1 td=$&late
meas tran nf1 when v(xline_n.n1)=$&vhalf fall=1 td=$&nf0
meas tran nf2 when v(xline_n.n2)=$&vhalf rise=1 td=$&nf1
meas tran nf3 when v(xline_n.n3)=$&vhalf fall=1 td=$&nf2
meas tran nf4 when v(xline_n.n4)=$&vhalf rise=1 td=$&nf3
let tau_n = 1e12 * (nr4 - nr0 + nf4 - nf0) / 8
echo "tau_n_000_ps = $&tau_n"
set tau_n_000 = $&tau_n
meas tran pr0 when v(xline_p.n0)=$&vhalf rise=1 td=$&start
meas tran pr1 when v(xline_p.n1)=$&vhalf fall=1 td=$&pr0
meas tran pr2 when v(xline_p.n2)=$&vhalf rise=1 td=$&pr1
meas tran pr3 when v(xline_p.n3)=$&vhalf fall=1 td=$&pr2
meas tran pr4 when v(xline_p.n4)=$&vhalf rise=1 td=$&pr3
meas tran pf0 when v(xline_p.n0)=$&vhalf fall=1 td=$&late
meas tran pf1 when v(xline_p.n1)=$&vhalf rise=1 td=$&pf0
meas tran pf2 when v(xline_p.n2)=$&vhalf fall=1 td=$&pf1
meas tran pf3 when v(xline_p.n3)=$&vhalf rise=1 td=$&pf2
meas tran pf4 when v(xline_p.n4)=$&vhalf fall=1 td=$&pf3
let tau_p = 1e12 * (pr4 - pr0 + pf4 - pf0) / 8
echo "tau_p_000_ps = $&tau_p"
set tau_p_000 = $&tau_p

* trim reach, code 111
alter vtn0 dc = $vsup_value
alter vtn1 dc = $vsup_value
alter vtn2 dc = $vsup_value
alter vtp0 dc = $vsup_value
alter vtp1 dc = $vsup_value
alter vtp2 dc = $vsup_value
tran 1p 27n 0 10p
if length(time) < 100
  echo "transient failed"
  quit 1
end
let vsup = $vsup_value
let vhalf = 0.5 * vsup
let start = 24n
let late = 24.5n
meas tran nr0 when v(xline_n.n0)=$&vhalf fall=1 td=$&start
meas tran nr1 when v(xline_n.n1)=$&vhalf rise=1 td=$&nr0
meas tran nr2 when v(xline_n.n2)=$&vhalf fall=1 td=$&nr1
meas tran nr3 when v(xline_n.n3)=$&vhalf rise=1 td=$&nr2
meas tran nr4 when v(xline_n.n4)=$&vhalf fall=1 td=$&nr3
meas tran nf0 when v(xline_n.n0)=$&vhalf rise=1 td=$&late
meas tran nf1 when v(xline_n.n1)=$&vhalf fall=1 td=$&nf0
meas tran nf2 when v(xline_n.n2)=$&vhalf rise=1 td=$&nf1
meas tran nf3 when v(xline_n.n3)=$&vhalf fall=1 td=$&nf2
meas tran nf4 when v(xline_n.n4)=$&vhalf rise=1 td=$&nf3
let tau_n = 1e12 * (nr4 - nr0 + nf4 - nf0) / 8
echo "tau_n_111_ps = $&tau_n"
set tau_n_111 = $&tau_n
meas tran pr0 when v(xline_p.n0)=$&vhalf rise=1 td=$&start
meas tran pr1 when v(xline_p.n1)=$&vhalf fall=1 td=$&pr0
meas tran pr2 when v(xline_p.n2)=$&vhalf rise=1 td=$&pr1
meas tran pr3 when v(xline_p.n3)=$&vhalf fall=1 td=$&pr2
meas tran pr4 when v(xline_p.n4)=$&vhalf rise=1 td=$&pr3
meas tran pf0 when v(xline_p.n0)=$&vhalf fall=1 td=$&late
meas tran pf1 when v(xline_p.n1)=$&vhalf rise=1 td=$&pf0
meas tran pf2 when v(xline_p.n2)=$&vhalf fall=1 td=$&pf1
meas tran pf3 when v(xline_p.n3)=$&vhalf rise=1 td=$&pf2
meas tran pf4 when v(xline_p.n4)=$&vhalf fall=1 td=$&pf3
let tau_p = 1e12 * (pr4 - pr0 + pf4 - pf0) / 8
echo "tau_p_111_ps = $&tau_p"
set tau_p_111 = $&tau_p

let lsb_n = 100 * ($tau_n_000 - $tau_n_111) / 7 / $tau_n
let lsb_p = 100 * ($tau_p_000 - $tau_p_111) / 7 / $tau_p
echo "lsb_n_pct = $&lsb_n"
echo "lsb_p_pct = $&lsb_p"
.endc
.end
