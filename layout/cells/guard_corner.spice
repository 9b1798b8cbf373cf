* guard_corner
.subckt guard_corner VSS
.ends
