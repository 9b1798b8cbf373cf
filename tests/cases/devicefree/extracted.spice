* piece, extracted by Magic
.subckt piece VSS
.ends piece
