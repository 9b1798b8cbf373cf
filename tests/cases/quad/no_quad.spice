* a netlist without sro_core_quad
.subckt sro_core_quad_other TANKP TANKN TAIL VDD VSS
XN1 TANKP TANKN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3
.ends sro_core_quad_other
