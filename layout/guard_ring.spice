* guard_ring
.subckt guard_ring VSS
.ends
