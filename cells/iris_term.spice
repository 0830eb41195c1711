* iris_term: on-die termination, 50 ohm at tt from each pad to VDD

.subckt iris_term PADP PADN VDD VSS
XRp PADP VDD VSS rsil w=6.5u l=43.85u
XRn PADN VDD VSS rsil w=6.5u l=43.85u
.ends iris_term
