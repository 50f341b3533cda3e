* replica_col with RWL wired to no access device
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS
X0 RBL VSS Q0 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
C0 RBL VSS 10f
C1 RWL VSS 4f
.ends
