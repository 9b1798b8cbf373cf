* pfet_finger
.subckt pfet_finger D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends
