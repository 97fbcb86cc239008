.subckt ladder in out VDD VSS
XRA_1 in ra_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5
XRA_2 ra_1 ra_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5
XRA_3 ra_2 mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5
XRB_1 mid rb_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5
XRB_2 rb_1 out VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.5
Xup_DL VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5
XMP_1 out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5
XMP_2 out in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5
Xup_DR VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=0.5
Xdown_DL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.25
XMN_1 out in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.25
Xdown_DR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.25
XCL_1 out VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=4
XCL_2 out VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=4
.ends ladder
