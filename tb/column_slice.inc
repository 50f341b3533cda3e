* one column of the macro with its own periphery, for the block testbenches col_read and write.
* Column 0 of the mux holds 16 cells, the accessed row 5 through the 0 V meter VCELL, so the cell's own
* current can be read. Columns 1 to 3 keep their precharge and wire only. Wire loads follow
* scripts/gen_netlists.py. The wire loads are parameters, so that the model's read can put the macro's
* on it; their defaults are the column testbenches'.
.subckt column_slice VDD VREF RA3 RA2 RA1 RA0 WLEN RDEN PRE_N CS3 CS2 CS1 CS0 WP WD Q
+ params: cbl=4.8f cwl=4.48f crwl=4.48f csae=5f cpch=6.5f
XDEC RA3 RA2 RA1 RA0 WLEN RDEN PRE_N STOP WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2
+ WL1 WL0 RWL WLENI PCH_N VDD 0 rowdec

* column 0
XC0 BL0 BLB0 WL0 VDD 0 0 bitcell
XC1 BL0 BLB0 WL1 VDD 0 0 bitcell
XC2 BL0 BLB0 WL2 VDD 0 0 bitcell
XC3 BL0 BLB0 WL3 VDD 0 0 bitcell
XC4 BL0 BLB0 WL4 VDD 0 0 bitcell
XC5 BLC5 BLBC5 WL5 VDD 0 0 bitcell
VCELL BL0 BLC5 0
VCELLB BLB0 BLBC5 0
XC6 BL0 BLB0 WL6 VDD 0 0 bitcell
XC7 BL0 BLB0 WL7 VDD 0 0 bitcell
XC8 BL0 BLB0 WL8 VDD 0 0 bitcell
XC9 BL0 BLB0 WL9 VDD 0 0 bitcell
XC10 BL0 BLB0 WL10 VDD 0 0 bitcell
XC11 BL0 BLB0 WL11 VDD 0 0 bitcell
XC12 BL0 BLB0 WL12 VDD 0 0 bitcell
XC13 BL0 BLB0 WL13 VDD 0 0 bitcell
XC14 BL0 BLB0 WL14 VDD 0 0 bitcell
XC15 BL0 BLB0 WL15 VDD 0 0 bitcell

* the rest of row 5, so that WL5 carries 16 cells as a macro wordline does. Their bitlines stay within
* about 0.2 V of VDD through a read, so they are tied to VDD here.
XW1 VDD VDD WL5 VDD 0 0 bitcell
XW2 VDD VDD WL5 VDD 0 0 bitcell
XW3 VDD VDD WL5 VDD 0 0 bitcell
XW4 VDD VDD WL5 VDD 0 0 bitcell
XW5 VDD VDD WL5 VDD 0 0 bitcell
XW6 VDD VDD WL5 VDD 0 0 bitcell
XW7 VDD VDD WL5 VDD 0 0 bitcell
XW8 VDD VDD WL5 VDD 0 0 bitcell
XW9 VDD VDD WL5 VDD 0 0 bitcell
XW10 VDD VDD WL5 VDD 0 0 bitcell
XW11 VDD VDD WL5 VDD 0 0 bitcell
XW12 VDD VDD WL5 VDD 0 0 bitcell
XW13 VDD VDD WL5 VDD 0 0 bitcell
XW14 VDD VDD WL5 VDD 0 0 bitcell
XW15 VDD VDD WL5 VDD 0 0 bitcell

* precharge of the four bitline pairs and the data lines
XPRE0 BL0 BLB0 PCH_N VDD precharge
XPRE1 BL1 BLB1 PCH_N VDD precharge
XPRE2 BL2 BLB2 PCH_N VDD precharge
XPRE3 BL3 BLB3 PCH_N VDD precharge
XDLP DL DLB PCH_N VDD precharge

XMUX BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 CS3 CS2 CS1 CS0 RDEN WP WD DL DLB VDD 0 colmux
XSA DL DLB PCH_N SAE Q VDD 0 sense_amp
XREP RBL RWL PCH_N VDD 0 0 replica_col
XCMP RBL VREF RDEN RWL WLENI STOP SAE VDD 0 rep_cmp

* wire loads; the defaults are lighter than the macro's 16.9 fF bitlines and 33.6 fF wordlines
CBL0 BL0 0 {cbl}
CBLB0 BLB0 0 {cbl}
CBL1 BL1 0 {cbl}
CBLB1 BLB1 0 {cbl}
CBL2 BL2 0 {cbl}
CBLB2 BLB2 0 {cbl}
CBL3 BL3 0 {cbl}
CBLB3 BLB3 0 {cbl}
CDL DL 0 5f
CDLB DLB 0 5f
CWL5 WL5 0 {cwl}
CRWL RWL 0 {crwl}
CPCH PCH_N 0 {cpch}
CSAE SAE 0 {csae}
CSTOP STOP 0 6f
.ends
