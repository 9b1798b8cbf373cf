.subckt piece VSS
.ends
.subckt piece2 VSS
.ends
