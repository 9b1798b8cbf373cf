* piece, extracted by Magic
.subckt piece VSS
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends piece
