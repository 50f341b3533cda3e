* 6T cell on logic rules
.subckt bitcell BL BLB WL VDD VSSA VSS

* pull-downs at minimum length, where the lv NMOS leaks least, sources on the array ground
XN1 Q QB VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2 QB Q VSSA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pull-ups, longer than the access so that it wins a write with margin
XP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* access, 2.5 um long for a bitline slope near 0.19 V/ns at ss on about 34 fF
XA1 BL WL Q VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XA2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=2.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends
