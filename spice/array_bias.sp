* array ground: footer while awake, retention clamp in standby
.subckt array_bias VSSA AWAKE VDD VSS

* footer driver, non-inverting; the last PMOS is off in standby, so it is 0.2 um long, and it lifts the
* footer's gate in under 0.2 ns at ss
XPD1 AWAKEB AWAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND1 AWAKEB AWAKE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD2 FOOT AWAKEB VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XND2 FOOT AWAKEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Footer, minimum length, where the lv NMOS leaks least. 15 um holds the standby level at ff, 85 C
* near 0.38 V. 25 um would bring VSSA to 6 mV rather than 14 mV by the first wordline after standby at
* ss, -40 C, but its off current would pull the level at ff down to 0.29 V.
XNF VSSA FOOT VSS VSS sg13_lv_nmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u

* Retention clamp, two diode-connected NMOS in series. With the footer's off current it holds VSSA
* near 0.38 V at ff, 85 C and 0.63 V at ss, -40 C, where the cells keep 0.45 V across them. One diode
* alone settles near 0.26 V at ff, too low to cut the cells' leakage.
XNC1 VSSA VSSA NC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC2 NC NC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
