* conveyor: written by filmek netlist from designs/memcap/sizes.toml; do not edit, run make cells
.subckt conveyor z x wp wn ib VDD VSS
Xntail_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNB_1 ib ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNB_2 ib ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_1 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_2 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_3 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_4 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_5 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_6 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_7 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_8 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_9 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_10 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_11 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_12 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_13 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_14 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_15 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMT_16 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNP_1 pb ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xntail_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnout_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNX_1 nx ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNX_2 nx ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNW_1 nw ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNW_2 nw ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnout_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnwn_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMND_1 nd dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMND_2 nd dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMNN_1 nn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMNN_2 nn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMNN_3 nn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XMNN_4 nn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
Xnwn_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
Xnref_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNR_1 pcas ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnref_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xncas_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNXC_1 x ncas nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNXC_2 x ncas nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNWC_1 wp ncas nw VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNWC_2 wp ncas nw VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNDC_1 dn ncas nd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNDC_2 dn ncas nd VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNNC_1 wn ncas nn VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNNC_2 wn ncas nn VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xncas_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xnweak_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XMNQ_1 ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
Xnweak_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
Xpair_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_1 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_2 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_3 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_4 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_5 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_6 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_7 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_8 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_1 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_2 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_3 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_4 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_5 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_6 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_7 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_8 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xpair_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xpload_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLA_1 m m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLA_2 m m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLB_1 a m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLB_2 a m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
Xpload_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
Xccomp_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_1 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_2 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_3 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_4 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_5 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_6 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_7 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_8 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_9 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_10 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_11 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_12 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_13 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_14 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
Xccomp_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XRZ_1 a r VSS sky130_fd_pr__res_xhigh_po_0p35 l=3
Xpout_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPX_1 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPX_2 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPX_3 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPX_4 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPW_1 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPW_2 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPW_3 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPW_4 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPC_1 pn a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
XMPC_2 pn a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
Xpout_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=3
Xpcas_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPXC_1 x pcas px VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPXC_2 x pcas px VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPXC_3 x pcas px VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPXC_4 x pcas px VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPWC_1 wp pcas pw VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPWC_2 wp pcas pw VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPWC_3 wp pcas pw VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPWC_4 wp pcas pw VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPCC_1 dn pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPCC_2 dn pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPNC_1 wn pcas pp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPNC_2 wn pcas pp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPNC_3 wn pcas pp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPNC_4 wn pcas pp VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpcas_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpbias_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPB_1 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPB_2 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPN_1 pp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPN_2 pp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPN_3 pp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPN_4 pp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPQ_1 ncas pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPQ_2 ncas pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPQ_3 ncas pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMPQ_4 ncas pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Xpbias_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Xpweak_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
XMPR_1 pcas pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
Xpweak_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8
.ends conveyor
