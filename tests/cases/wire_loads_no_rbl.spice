* replica_col whose RBL carries no wire
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS
C0 RWL VSS 4f
C1 VDD VSS 30f
.ends
