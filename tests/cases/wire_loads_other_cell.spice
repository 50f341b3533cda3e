* a netlist of some other cell
.subckt sense_amp DL DLB PCH_N SAE Q VDD VSS
C0 RBL VSS 10f
C1 RWL VSS 4f
.ends
