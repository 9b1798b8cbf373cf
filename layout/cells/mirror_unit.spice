* mirror_unit
.subckt mirror_unit D EN G S B
XM1 X G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XM2 D EN X B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends
