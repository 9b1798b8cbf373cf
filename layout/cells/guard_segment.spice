* guard_segment
.subckt guard_segment VSS
.ends
