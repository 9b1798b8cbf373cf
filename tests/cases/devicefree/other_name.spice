* other, extracted by Magic
.subckt other VSS
.ends other
