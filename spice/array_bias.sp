* array ground: footer while awake, retention clamp in standby
.subckt array_bias VSSA AWAKE VDD VSS

* footer driver, non-inverting; the last PMOS is off in standby, so it is 0.2 um long and still lifts
* about 30 fF of footer gate in near 0.15 ns at ss
XPD1 AWAKEB AWAKE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND1 AWAKEB AWAKE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD2 FOOT AWAKEB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XND2 FOOT AWAKEB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* footer, 15 um so that about 1.8 pF of VSSA falls from 0.63 V to 10 mV within 0.7 ns at ss, -40 C;
* minimum length, where the lv NMOS leaks least (about 13 nA off at 0.44 V, ff, 85 C)
XNF VSSA FOOT VSS VSS sg13_lv_nmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u

* Retention clamp, two diode-connected NMOS in series. With the footer's off current it holds VSSA
* near 0.44 V at ff, 85 C and 0.64 V at ss, -40 C, where the cells keep about 0.44 V across them.
* One diode alone settles near 0.26 V at ff, too low to cut the cells' leakage.
XNC1 VSSA VSSA NC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNC2 NC NC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
