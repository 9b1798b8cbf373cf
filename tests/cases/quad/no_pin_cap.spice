* sro_core_quad by hand, TANKN without a C line to VSS
.subckt sro_core_quad TANKP TANKN TAIL VDD VSS
X0 TANKP__label1xt1 TANKN__label2xt1 TAIL__label3xt1 VSS__label0xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.53 pd=4.53 as=0.53 ps=4.53 w=2 l=0.3
X1 TANKN__label2xt2 TANKP__label1xt2 TAIL__label3xt1 VSS__label0xt1 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.53 pd=4.53 as=0.53 ps=4.53 w=2 l=0.3
R0 TANKP TANKP__label1xt1 0.5
R1 TANKP__label1xt1 TANKP__label1xn2 1.25
R2 TANKP TANKP__label1xt2 2
R3 TANKN TANKN__label2xt1 0.5
R4 TANKN__label2xt1 TANKN__label2xn7 1
R5 TANKN TANKN__label2xt2 0.75
R6 TAIL TAIL__label3xt1 0.1
R7 VSS VSS__label0xt1 0.2
R8 VSS VSS__label0xn4 0.3
R9 VDD VDD__label4xn1 0.4
* TANKN has no C line to VSS
C0 TANKP__label1xt1 VSS 10e-15
C1 VSS TANKP__label1xn2 2.5f
C2 TANKP VSS__label0xn4 1.25e-15
* pins to VDD and TAIL
C5 TANKP__label1xt2 VDD__label4xn1 3e-15
C6 VDD TANKN 2e-15
C7 TAIL__label3xt1 TANKP__label1xt1 6e-15
C8 TANKN__label2xt1 TAIL 5.5e-15
* between the pins, between other nets and within one net
C9 TANKP__label1xt1 TANKN__label2xt1 20e-15
C10 TAIL VSS 40e-15
C11 VDD__label4xn1 VSS__label0xn4 30e-15
C12 TANKP TANKP__label1xt2 50e-15
.ends sro_core_quad
