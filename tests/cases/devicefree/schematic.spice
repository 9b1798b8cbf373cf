* piece
.subckt piece VSS
.ends
