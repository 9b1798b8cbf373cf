* piece
.subckt piece VSS
R1 VSS x 10
.ends
