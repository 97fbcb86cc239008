* conveyor: written by filmek netlist from designs/memcap/sizes.toml; do not edit, run make netlist
.subckt conveyor z x wp wn ib VDD VSS
Xnbias_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMNB_1 ib ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMNB_2 ib ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMNP_1 pb ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMNP_2 pb ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMNR_1 pcas ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMNR_2 pcas ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_1 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_2 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_3 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_4 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_5 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_6 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_7 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XMT_8 tail ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xnbias_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
Xnout_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNX_1 nx ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNX_2 nx ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNW_1 nw ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNW_2 nw ib VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMND_1 dn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMND_2 dn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNN_1 wn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMNN_2 wn dn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xnout_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Xncas_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNXC_1 x ncas nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNXC_2 x ncas nx VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNWC_1 wp ncas nw VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMNWC_2 wp ncas nw VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xncas_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xnweak_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
XMNQ_1 ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
Xnweak_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
Xpair_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_1 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_2 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_3 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1_4 a z tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_1 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_2 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_3 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2_4 m x tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xpair_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
Xccomp_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XMCC_1 VSS r VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
Xccomp_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10
XRZ_1 a rz_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
XRZ_2 rz_1 r VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
Xpload_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLA_1 m m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLA_2 m m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLB_1 a m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMLB_2 a m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
Xpload_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
Xpout_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPX_1 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPX_2 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPX_3 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPX_4 px a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPW_1 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPW_2 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPW_3 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPW_4 pw a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPC_1 pn a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPC_2 pn a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPC_3 pn a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPC_4 pn a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpout_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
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
XMPCC_3 dn pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPCC_4 dn pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpcas_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpbias_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPB_1 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPB_2 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPQ_1 ncas pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPQ_2 ncas pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPN_1 wn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XMPN_2 wn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpbias_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Xpweak_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
XMPR_1 pcas pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
Xpweak_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
.ends conveyor
