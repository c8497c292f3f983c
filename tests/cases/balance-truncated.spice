* the dfxtp_2 subcircuit cut off before its .ends
.subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q
X12 a_634_159# a_466_413# VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X13 a_634_159# a_466_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
