* nfet_finger
.subckt nfet_finger D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends
