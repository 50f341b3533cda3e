* replica bitline column
.subckt replica_col RBL RWL PCH_N VDD VSSA VSS

* dummy cells, all holding 0 on the RBL side
* Q is held low because the gates of XN1 and XP1 are tied to VDD, so each cell reads through its own
* pull-down. The other side is an array cell's: XN2, XP2 and XA2 share the node QB, which XP2 holds
* high, so the dummy cell is drawn on an array cell's footprint and leaks as one does. The
* pull-downs return to VSSA, as the array's do, so RBL tracks a late wake-up, and every NMOS body is
* on VSS. Cells 0 to 3 have their wordline on RWL and the others on VSS, so k = 4. With k = 7 and
* k = 5 the split at ss and 85 C fell to 79 and 91 mV once RWL carried a real row's load. To change k,
* move the gate pins of XA1_n and XA2_n between RWL and VSS.
XN1_0 Q0 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_0 QB0 Q0 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_0 Q0 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_0 QB0 Q0 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_0 RBL RWL Q0 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_0 VDD RWL QB0 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_1 Q1 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_1 QB1 Q1 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_1 Q1 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_1 QB1 Q1 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_1 RBL RWL Q1 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_1 VDD RWL QB1 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_2 Q2 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_2 QB2 Q2 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_2 Q2 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_2 QB2 Q2 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_2 RBL RWL Q2 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_2 VDD RWL QB2 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_3 Q3 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_3 QB3 Q3 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_3 Q3 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_3 QB3 Q3 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_3 RBL RWL Q3 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_3 VDD RWL QB3 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_4 Q4 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_4 QB4 Q4 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_4 Q4 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_4 QB4 Q4 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_4 RBL VSS Q4 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_4 VDD VSS QB4 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_5 Q5 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_5 QB5 Q5 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_5 Q5 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_5 QB5 Q5 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_5 RBL VSS Q5 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_5 VDD VSS QB5 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_6 Q6 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_6 QB6 Q6 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_6 Q6 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_6 QB6 Q6 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_6 RBL VSS Q6 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_6 VDD VSS QB6 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_7 Q7 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_7 QB7 Q7 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_7 Q7 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_7 QB7 Q7 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_7 RBL VSS Q7 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_7 VDD VSS QB7 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_8 Q8 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_8 QB8 Q8 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_8 Q8 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_8 QB8 Q8 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_8 RBL VSS Q8 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_8 VDD VSS QB8 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_9 Q9 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_9 QB9 Q9 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_9 Q9 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_9 QB9 Q9 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_9 RBL VSS Q9 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_9 VDD VSS QB9 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_10 Q10 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_10 QB10 Q10 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_10 Q10 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_10 QB10 Q10 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_10 RBL VSS Q10 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_10 VDD VSS QB10 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_11 Q11 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_11 QB11 Q11 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_11 Q11 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_11 QB11 Q11 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_11 RBL VSS Q11 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_11 VDD VSS QB11 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_12 Q12 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_12 QB12 Q12 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_12 Q12 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_12 QB12 Q12 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_12 RBL VSS Q12 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_12 VDD VSS QB12 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_13 Q13 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_13 QB13 Q13 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_13 Q13 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_13 QB13 Q13 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_13 RBL VSS Q13 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_13 VDD VSS QB13 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_14 Q14 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_14 QB14 Q14 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_14 Q14 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_14 QB14 Q14 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_14 RBL VSS Q14 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_14 VDD VSS QB14 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

XN1_15 Q15 VDD VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2_15 QB15 Q15 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP1_15 Q15 VDD VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2_15 QB15 Q15 VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA1_15 RBL VSS Q15 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2_15 VDD VSS QB15 VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* precharge, with the equaliser as a load only
XPC RBL PCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPE RBL VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column mux load, read gate on and write stack as with WD low
XRG RBL VSS RDL VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XWA RBL VDD RWN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XWB RWN VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* data line load, the other three read gates and the data line precharge, all off
XRG1 RDL VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRG2 RDL VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRG3 RDL VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDC RDL VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XDE RDL VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sense amplifier input, one side of sense_amp.sp with isolation on and the other side at VDD
* The tail is precharged with RBL, as the real tail is.
XSI RDL VSS RSN VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSN1 RSN VDD RST VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XSN2 VDD RSN RST VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XSP1 RSN VDD VDD VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XSP2 VDD RSN VDD VDD sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XST RST VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSPT RST PCH_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSPP RSN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSPE RSN VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSXP VDD RSN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSXN VDD RSN VDD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* the far detector, on with its gate at VDD, and what it carries
XSRN RSR VDD RSN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSRP RSR VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSRW VDD RSR VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* The bitline and data line wires are the layout's, from extraction.
.ends
