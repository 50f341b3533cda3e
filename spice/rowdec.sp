* row decoder, wordline drivers, replica wordline and precharge control
.subckt rowdec RA3 RA2 RA1 RA0 WLEN RDEN PRE_N STOP WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4
+ WL3 WL2 WL1 WL0 RWL WLENI PCH_N VDD VSS

* address inverters, minimum: each line drives two predecoder inputs
XPA0B A0B RA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNA0B A0B RA0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA0T A0T A0B VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNA0T A0T A0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA1B A1B RA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNA1B A1B RA1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA1T A1T A1B VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNA1T A1T A1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA2B A2B RA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNA2B A2B RA2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA2T A2T A2B VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNA2T A2T A2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA3B A3B RA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNA3B A3B RA3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA3T A3T A3B VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNA3T A3T A3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Dummy predecode stage, a NAND2 like the address path's gates. WLEN leaves the sequencer an XOR after
* RA, and its path to the row gates (this gate, the EN gate, NAND3 and line driver) is as deep as the
* address's (two inverters, NAND2 and line driver), so EN still trails the address. Sized for the EN gate.
XPW3 WLENIB WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPW4 WLENIB VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNW3 WLENIB WLEN NW3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNW4 NW3 VDD VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPW5 WLENI WLENIB VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNW5 WLENI WLENIB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* row enable = WLENI and not STOP, into six NAND3 inputs
XPE1 EN1 WLENIB VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XPE2 EN STOP EN1 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XNE1 EN WLENIB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNE2 EN STOP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* low predecoder, NAND3 of RA1, RA0 and EN, then a line driver for four row gates
XPL0A PLN0 A1B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL0B PLN0 A0B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL0C PLN0 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNL0A PLN0 A1B NL01 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL0B NL01 A0B NL02 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL0C NL02 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPL0D PL0 PLN0 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNL0D PL0 PLN0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPL1A PLN1 A1B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL1B PLN1 A0T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL1C PLN1 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNL1A PLN1 A1B NL11 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL1B NL11 A0T NL12 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL1C NL12 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPL1D PL1 PLN1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNL1D PL1 PLN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPL2A PLN2 A1T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL2B PLN2 A0B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL2C PLN2 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNL2A PLN2 A1T NL21 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL2B NL21 A0B NL22 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL2C NL22 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPL2D PL2 PLN2 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNL2D PL2 PLN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPL3A PLN3 A1T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL3B PLN3 A0T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPL3C PLN3 EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNL3A PLN3 A1T NL31 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL3B NL31 A0T NL32 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNL3C NL32 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPL3D PL3 PLN3 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNL3D PL3 PLN3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* high predecoder, NAND2 of RA3 and RA2, then a line driver for four row gates
XPH0A PHN0 A3B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPH0B PHN0 A2B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNH0A PHN0 A3B NH01 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNH0B NH01 A2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH0D PH0 PHN0 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNH0D PH0 PHN0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH1A PHN1 A3B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPH1B PHN1 A2T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNH1A PHN1 A3B NH11 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNH1B NH11 A2T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH1D PH1 PHN1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNH1D PH1 PHN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH2A PHN2 A3T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPH2B PHN2 A2B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNH2A PHN2 A3T NH21 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNH2B NH21 A2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH2D PH2 PHN2 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNH2D PH2 PHN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH3A PHN3 A3T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPH3B PHN3 A2T VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNH3A PHN3 A3T NH31 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNH3B NH31 A2T VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPH3D PH3 PHN3 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNH3D PH3 PHN3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Row gates, NAND2 of the two predecoded lines. The wordline drivers pull up through one 3 um PMOS, whose
* rise sets the start of every read, and pull down through 0.9 um so the row closes soon after STOP.
XPR0A WLN0 PL0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR0B WLN0 PH0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR0A WLN0 PL0 NR01 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR0B NR01 PH0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR0D WL0 WLN0 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR0D WL0 WLN0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 1
XPR1A WLN1 PL1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR1B WLN1 PH0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR1A WLN1 PL1 NR11 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR1B NR11 PH0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR1D WL1 WLN1 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR1D WL1 WLN1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 2
XPR2A WLN2 PL2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR2B WLN2 PH0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR2A WLN2 PL2 NR21 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR2B NR21 PH0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR2D WL2 WLN2 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR2D WL2 WLN2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 3
XPR3A WLN3 PL3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR3B WLN3 PH0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR3A WLN3 PL3 NR31 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR3B NR31 PH0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR3D WL3 WLN3 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR3D WL3 WLN3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 4
XPR4A WLN4 PL0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR4B WLN4 PH1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR4A WLN4 PL0 NR41 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR4B NR41 PH1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR4D WL4 WLN4 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR4D WL4 WLN4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 5
XPR5A WLN5 PL1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR5B WLN5 PH1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR5A WLN5 PL1 NR51 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR5B NR51 PH1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR5D WL5 WLN5 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR5D WL5 WLN5 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 6
XPR6A WLN6 PL2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR6B WLN6 PH1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR6A WLN6 PL2 NR61 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR6B NR61 PH1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR6D WL6 WLN6 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR6D WL6 WLN6 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 7
XPR7A WLN7 PL3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR7B WLN7 PH1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR7A WLN7 PL3 NR71 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR7B NR71 PH1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR7D WL7 WLN7 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR7D WL7 WLN7 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 8
XPR8A WLN8 PL0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR8B WLN8 PH2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR8A WLN8 PL0 NR81 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR8B NR81 PH2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR8D WL8 WLN8 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR8D WL8 WLN8 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 9
XPR9A WLN9 PL1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR9B WLN9 PH2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR9A WLN9 PL1 NR91 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR9B NR91 PH2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR9D WL9 WLN9 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR9D WL9 WLN9 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 10
XPR10A WLN10 PL2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR10B WLN10 PH2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR10A WLN10 PL2 NR101 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR10B NR101 PH2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR10D WL10 WLN10 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR10D WL10 WLN10 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 11
XPR11A WLN11 PL3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR11B WLN11 PH2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR11A WLN11 PL3 NR111 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR11B NR111 PH2 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR11D WL11 WLN11 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR11D WL11 WLN11 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 12
XPR12A WLN12 PL0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR12B WLN12 PH3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR12A WLN12 PL0 NR121 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR12B NR121 PH3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR12D WL12 WLN12 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR12D WL12 WLN12 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 13
XPR13A WLN13 PL1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR13B WLN13 PH3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR13A WLN13 PL1 NR131 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR13B NR131 PH3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR13D WL13 WLN13 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR13D WL13 WLN13 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 14
XPR14A WLN14 PL2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR14B WLN14 PH3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR14A WLN14 PL2 NR141 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR14B NR141 PH3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR14D WL14 WLN14 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR14D WL14 WLN14 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* row 15
XPR15A WLN15 PL3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPR15B WLN15 PH3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNR15A WLN15 PL3 NR151 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNR15B NR151 PH3 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPR15D WL15 WLN15 VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNR15D WL15 WLN15 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* replica wordline: the same NAND3, line driver, row gate and wordline driver as a row, gated by RDEN
XPRW1 RWLA RDEN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPRW2 RWLA EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPRW3 RWLA VDD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNRW1 RWLA RDEN NRW1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNRW2 NRW1 EN NRW2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNRW3 NRW2 VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPRW4 RWLB RWLA VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNRW4 RWLB RWLA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPRW5 RWLC RWLB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPRW6 RWLC VDD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNRW5 RWLC RWLB NRW5 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNRW6 NRW5 VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPRW7 RWL RWLC VDD VDD sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNRW7 RWL RWLC VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u

* RWL reaches only the replica's k = 4 cells, so the access gates of the other 12 cells of a wordline
* hang here. In a row, one access device of each cell has its source at 0 and the other sits at VDD, so
* half the gates invert as the line rises, as here.
XRWLD0 VSS RWL VSS VSS sg13_lv_nmos w=1.8u l=2.5u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XRWLD1 VDD RWL VDD VSS sg13_lv_nmos w=1.8u l=2.5u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u

* Dummy wordline: a row's NAND3, line driver, row gate and driver on EN alone. Its last stage is a third
* of a wordline's driver into a little more than a third of a wordline's load (16 inverted access gates,
* 6 um2, and 34 fF of wire), so it falls no earlier than any real wordline at the end of an access.
* A whole wordline's driver into 32 inverted gates cost 0.15 pJ of every read's energy.
XPWD1 WDA EN VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPWD2 WDA VDD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPWD3 WDA VDD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNWD1 WDA EN NWD1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNWD2 NWD1 VDD NWD2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNWD3 NWD2 VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPWD4 WDB WDA VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNWD4 WDB WDA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPWD5 WDC WDB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XPWD6 WDC VDD VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNWD5 WDC WDB NWD5 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNWD6 NWD5 VDD VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPWD7 WLD WDC VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNWD7 WLD WDC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XWDL VSS WLD VSS VSS sg13_lv_nmos w=1.2u l=2.5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* precharge control: PCH_N low only while PRE_N, the dummy wordline (so WLENI too) and STOP are all low
XPP1 PP1 PRE_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPP2 PP2 WLD PP1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPP3 PCH STOP PP2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNP1 PCH PRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNP2 PCH WLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNP3 PCH STOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PCH_N driver for 21 precharges and four sense amplifiers, about 60 fF
XPP4 PCH_N PCH VDD VDD sg13_lv_pmos w=2.5u l=0.2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XNP4 PCH_N PCH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
