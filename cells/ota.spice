* ota: written by filmek netlist from designs/memcap/sizes.toml; do not edit, run make cells
.subckt ota p n z vb vb0 vbl vbh ib VDD VSS
Xtail_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_1 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_2 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_3 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_4 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_5 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_6 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_7 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_8 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_9 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_10 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_11 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_12 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_13 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_14 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_15 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_16 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_17 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_18 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_19 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_20 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_21 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_22 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_23 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_24 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_25 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_26 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_27 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_28 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_29 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_30 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_31 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_32 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_33 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_34 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_35 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_36 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_37 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_38 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_39 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_40 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_41 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_42 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_43 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_44 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_45 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_46 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_47 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_48 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_49 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMT_50 t vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRL_1 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRL_2 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRL_3 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRL_4 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRL_5 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRL_6 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRM_1 vb0 vb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRM_2 vb0 vb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRM_3 vb0 vb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRM_4 vb0 vb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRM_5 vb0 vb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRM_6 vb0 vb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRH_1 vbh vbh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRH_2 vbh vbh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMRH_3 vbh vbh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xtail_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xpair_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_1 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_2 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_3 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_4 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_5 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_6 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_7 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_8 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_9 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_10 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_11 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_12 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_13 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_14 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_15 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_16 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_17 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_18 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_19 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_20 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_21 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_22 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_23 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_24 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_25 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_26 da p t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_1 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_2 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_3 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_4 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_5 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_6 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_7 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_8 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_9 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_10 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_11 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_12 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_13 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_14 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_15 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_16 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_17 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_18 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_19 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_20 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_21 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_22 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_23 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_24 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_25 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_26 db n t VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xpair_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xpmirror_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPA_1 da da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPA_2 da da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPAO_1 z da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPAO_2 z da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPAO_3 z da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPAO_4 z da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPB_1 db db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPB_2 db db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPBO_1 c db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPBO_2 c db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPBO_3 c db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
XMPBO_4 c db VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
Xpmirror_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1.5
Xnmirror_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNC_1 c c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNC_2 c c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNCO_1 z c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNCO_2 z c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnmirror_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xpbias_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_1 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_2 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_3 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_4 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_5 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_6 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_7 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_8 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_9 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_10 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_11 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPD_12 pd pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPL_1 vbl pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPL_2 vbl pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPL_3 vbl pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPM_1 vb0 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPM_2 vb0 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPM_3 vb0 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPM_4 vb0 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPM_5 vb0 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPM_6 vb0 pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPH_1 vbh pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPH_2 vbh pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPH_3 vbh pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPH_4 vbh pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPH_5 vbh pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPH_6 vbh pd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Xpbias_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Xnbias_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNI_1 ib ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNI_2 ib ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNS_1 pd ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnbias_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends ota
