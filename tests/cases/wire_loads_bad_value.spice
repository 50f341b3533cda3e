* replica_col with a capacitance that is no number
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS
C0 RBL VSS 10f
C1 RWL VSS four
.ends
