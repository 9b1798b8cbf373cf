* piece, extracted by Magic
.subckt piece VSS a_10_20#
.ends piece
