* bitline or data line precharge and equaliser
.subckt precharge BL BLB PCH_N VDD
* 0.5 um restores a full-swing write of 25 fF within 1 ns at ss
XP1 BL PCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XP2 BLB PCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* equaliser, smaller because it only evens out the last tens of mV
XP3 BL PCH_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
