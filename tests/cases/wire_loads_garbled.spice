* replica_col with a capacitor line cut short
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS
C0 RBL VSS 10f
C1 RBL VDD
C2 RWL VSS 4f
.ends
