* mintx top level

.subckt mintx vdd vss data ibias trim_n2 trim_n1 trim_n0 trim_p2 trim_p1 trim_p0 out

xedge data e vdd vss mintx_edge
xbias ibias iref_n iref_p iq_p iq_n vdd vss mintx_bias
xline_n e_n iref_n trim_n2 trim_n1 trim_n0 bn0 bn1 bn2 bn3 bn4 vdd vss mintx_dline
xline_p e iref_p trim_p2 trim_p1 trim_p0 bp0 bp1 bp2 bp3 bp4 vdd vss mintx_dline
* deskew: the pushing path (NAND A and C) runs 3.7 ps ahead of the pulling path (NOR B and D) at tt,
* so line N starts later through about 55 ohm (rsil, 7 squares and two heads) into its first switches
XRdeskew e e_n vss rsil w=1e-6 l=7e-6 m=1 b=0
xcore bn0 bn1 bn2 bn3 bp1 bp2 bp3 bp4 iq_p iq_n out vdd vss mintx_core
xoutbias out vdd vss mintx_outbias

* unused taps carry one core input like the others
xdummy_n4n dummy_n4 bn4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdummy_n4p dummy_n4 bn4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xdummy_p0n dummy_p0 bp0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdummy_p0p dummy_p0 bp0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* wire loads, 0.15 fF/um of estimated run
* e fans out to both lines, 40 um
cw_e e vss 6f
cw_iref_n iref_n vss 7.5f
cw_iref_p iref_p vss 7.5f
* replica currents to the core, 60 um each
cw_iq_p iq_p vss 9f
cw_iq_n iq_n vss 9f
* taps to the core, 25 um each, equal on both lines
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
* out to the pad, 30 um
cw_out out vss 4.5f

.ends mintx
