* mintx top level

.subckt mintx vdd vss data pol ibias trim_n2 trim_n1 trim_n0 trim_p2 trim_p1 trim_p0 out

xedge data pol e_n e_p vdd vss mintx_edge
xbias ibias iref_n iref_p iq_p0 iq_n0 iq_p1 iq_n1 vdd vss mintx_bias
xline_n e_n iref_n trim_n2 trim_n1 trim_n0 bn0 bn1 bn2 bn3 bn4 vdd vss mintx_dline
xline_p e_p iref_p trim_p2 trim_p1 trim_p0 bp0 bp1 bp2 bp3 bp4 vdd vss mintx_dline

* core 0, positive pulse: A on taps 0 and 1, B on 1 and 2, C on 2 and 3, D on 3 and 4 of line N
xcore0 bn0 bn1 bn2 bn3 bn1 bn2 bn3 bn4 iq_p0 iq_n0 out vdd vss mintx_core
* core 1, negative pulse: line P falls, so its slots run D, C, B, A on the same taps
xcore1 bp3 bp4 bp1 bp2 bp2 bp3 bp0 bp1 iq_p1 iq_n1 out vdd vss mintx_core
xoutbias out vdd vss mintx_outbias

* end taps carry one core input and a dummy like the inner taps
xdummy_n0n dummy_n0 bn0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdummy_n0p dummy_n0 bn0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdummy_n4n dummy_n4 bn4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdummy_n4p dummy_n4 bn4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdummy_p0n dummy_p0 bp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdummy_p0p dummy_p0 bp0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdummy_p4n dummy_p4 bp4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdummy_p4p dummy_p4 bp4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* Core 1's last push lobe (A) follows the wide pull lobe B and is eaten by its tail. 6 fF more on
* line P's tap 4 widens A's window and balances push against pull. 2 fF on tap 0 narrows D, the
* negative pulse's leading lobe, whose foot otherwise reaches 15% of the pulse ahead of its bit's
* window at fast.
xbal_p4 bp4 vss cap_cmim w=1.95e-6 l=1.95e-6 m=1
xbal_p0 bp0 vss cap_cmim w=1.14e-6 l=1.14e-6 m=1

* wire loads, 0.15 fF/um of estimated run
* each line input 20 um from the edge conditioner
cw_e_n e_n vss 3f
cw_e_p e_p vss 3f
cw_iref_n iref_n vss 7.5f
cw_iref_p iref_p vss 7.5f
* replica currents to each core, 60 um each
cw_iq_p0 iq_p0 vss 9f
cw_iq_n0 iq_n0 vss 9f
cw_iq_p1 iq_p1 vss 9f
cw_iq_n1 iq_n1 vss 9f
* taps to the cores, 25 um each, equal on both lines
cw_bn0 bn0 vss 3.75f
cw_bn1 bn1 vss 3.75f
cw_bn2 bn2 vss 3.75f
cw_bn3 bn3 vss 3.75f
cw_bn4 bn4 vss 3.75f
cw_bp0 bp0 vss 3.75f
cw_bp1 bp1 vss 3.75f
cw_bp2 bp2 vss 3.75f
cw_bp3 bp3 vss 3.75f
cw_bp4 bp4 vss 3.75f
* both cores to the pad, 30 um each
cw_out0 out vss 4.5f
cw_out1 out vss 4.5f

.ends mintx
