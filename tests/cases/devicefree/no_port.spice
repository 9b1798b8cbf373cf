* piece, extracted by Magic
.subckt piece
.ends piece
