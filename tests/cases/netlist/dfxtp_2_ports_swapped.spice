* dfxtp_2 with D and CLK swapped in the port list
.subckt sky130_fd_sc_hd__dfxtp_2 D CLK VGND VNB VPB VPWR Q
X0 Q a_1059_315# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
