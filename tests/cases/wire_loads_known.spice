* replica_col with round wire figures: 16 fF on RBL, 4 fF on RWL, two cells on RWL
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS
X0 RBL RWL Q0 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
X1 RBL RWL Q1 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
X2 RBL RWL Q2 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
X3 RBL RWL Q3 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
X4 RBL VSS Q4 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
X5 RBL VSS Q5 VSS sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=2.5u
C0 RBL VSS 10f
C1 RBL VDD 4e-15
C2 RWL RBL 1.5f
C3 VSS RBL 0.0005p
C4 RWL VSS 2.5ff
C5 VDD VSS 30f
.ends
