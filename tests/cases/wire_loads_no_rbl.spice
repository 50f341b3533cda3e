* replica_col whose RBL carries no wire
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS
X0 RBL RWL Q0 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
X1 RBL RWL Q1 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
C0 RWL VSS 4f
C1 VDD VSS 30f
.ends
