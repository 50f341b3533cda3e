* replica bitline comparator
.subckt rep_cmp RBL VREF RDEN RWL WLENI STOP SAE VDD VSS

* input pair, about 5 fF of gate on RBL
XN1 D1 RBL CS VSS sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN2 OUT VREF CS VSS sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Mirror load with its diode on the RBL side, so OUT falls once RBL is below VREF. The short
* channel keeps D1 light, which sets most of the comparator's delay.
XP1 D1 D1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XP2 OUT D1 VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* tail, on while RDEN is high and STOP low, its 1.2 um channel setting about 40 uA at tt
XT1 CS RDEN TX VSS sg13_lv_nmos w=0.5u l=1.2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XT2 TX STOPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Both mirror nodes are pulled high whenever the tail is off, so OUT reads not crossed with
* RDEN low and does not float to mid-rail after STOP.
XPU1 D1 RDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU2 OUT RDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU3 D1 STOPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU4 OUT STOPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* The tail node is held high while RDEN is low. Left floating, it charges through the pair for
* tens of nanoseconds after each read, which shows as standby current.
XPU5 CS RDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* crossed, skewed high so it flips early in the fall of OUT
XPC CROSS OUT VDD VDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNC CROSS OUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* armed while RWL and WLENI are both high
XPM1 ARMN RWL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM2 ARMN WLENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM1 ARMN RWL NM1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNM2 NM1 WLENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPM3 ARM ARMN VDD VDD sg13_lv_pmos w=0.7u l=0.2u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XNM3 ARM ARMN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Stop latch in one AOI22 gate, STOPB = not(ARM and CROSS or WLENI and STOPI), so SAE is two
* stages from CROSS. It clears while WLENI is low. The 3 um set stack drives the SAE driver.
* Devices of 3 um and more are drawn as fingers of at most 2.5 um, and ng gives their number.
XNS1 STOPB CROSS NS1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XNS2 NS1 ARM VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XNS3 STOPB STOPI NS2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNS4 NS2 WLENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPS1 PS1 CROSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPS2 PS1 ARM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPS3 STOPB STOPI PS1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPS4 STOPB WLENI PS1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The stack nodes are held low while disarmed. A falling ARM or WLENI otherwise kicks them
* below ground, and the top devices leak for tens of nanoseconds after each access.
XNK1 NS1 ARMN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNK2 NS2 ARMN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* latch feedback
XPF STOPI STOPB VDD VDD sg13_lv_pmos w=0.4u l=0.2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNF STOPI STOPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* STOP into about 40 fF of row gates, tapered so STOPB stays light, the last PMOS long
* to cut its standby leakage
XPD1 STOPA STOPB VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XND1 STOPA STOPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD2 STOPC STOPA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XND2 STOPC STOPA VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XPT STOP STOPC VDD VDD sg13_lv_pmos w=6.5u l=0.3u ng=2 ad=1.105p as=2.21p pd=7.18u ps=14.36u
XNT STOP STOPC VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SAE into four sense amplifiers and 20 fF of wire, 0.15 ns edges at ss, the PMOS a little
* long to cut its standby leakage
XPA SAE STOPB VDD VDD sg13_lv_pmos w=13u l=0.2u ng=4 ad=2.21p as=3.315p pd=14.36u ps=21.54u
XNA SAE STOPB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
.ends
