* bench around mintx: supply, bias, trim words and the antenna port; each deck drives pol_src
* code_n and code_p come from spice/trim.spice unless the deck overrides them

.include $ROOT/spice/mintx.spice
.include $ROOT/spice/trim.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1

ibias 0 ibias 20u

vtn2 tn2 0 {vdd*floor(code_n/4)}
vtn1 tn1 0 {vdd*(floor(code_n/2) - 2*floor(code_n/4))}
vtn0 tn0 0 {vdd*(code_n - 2*floor(code_n/2))}
vtp2 tp2 0 {vdd*floor(code_p/4)}
vtp1 tp1 0 {vdd*(floor(code_p/2) - 2*floor(code_p/4))}
vtp0 tp0 0 {vdd*(code_p - 2*floor(code_p/2))}
rtn2 tn2 trim_n2 1k
rtn1 tn1 trim_n1 1k
rtn0 tn0 trim_n0 1k
rtp2 tp2 trim_p2 1k
rtp1 tp1 trim_p1 1k
rtp0 tp0 trim_p0 1k

rdata data_src data 50
rpol pol_src pol 50

xdut vdd 0 data pol ibias trim_n2 trim_n1 trim_n0 trim_p2 trim_p1 trim_p0 out mintx

* antenna port: pad, AC coupling, 50 ohm
cpad out 0 150f
ccouple out out_load 100p
rload out_load 0 50
