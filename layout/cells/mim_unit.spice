* mim_unit
.subckt mim_unit TANKP TANKN EN HOLD VDD VSS
XC1 A TANKP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2 B TANKN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XM1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XM2 A HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XM3 B HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
XM4 A EN A1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM5 A1 EN A2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM6 A2 EN A3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM7 A3 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM8 B EN B1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM9 B1 EN B2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM10 B2 EN B3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XM11 B3 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends
