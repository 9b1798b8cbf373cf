* sro_core_quad on a model that no kit here holds
.subckt sro_core_quad TANKP TANKN TAIL VDD VSS
XN1 TANKP TANKN TAIL VSS nokit_nfet w=2 l=0.3
XN2 TANKN TANKP TAIL VSS nokit_nfet w=2 l=0.3
XP1 TANKP TANKN VDD VDD nokit_pfet w=4 l=0.35
XP2 TANKN TANKP VDD VDD nokit_pfet w=4 l=0.35
.ends sro_core_quad
