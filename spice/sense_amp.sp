* latch sense amplifier
.subckt sense_amp DL DLB PCH_N SAE Q VDD VSS

* input isolation, open while SAE is low, wide enough for the latch to track the data lines
XPI1 DL SAE S VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPI2 DLB SAE SB VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* latch pair, 0.3 um long for matching (offset sigma near 5 mV), no wider than that needs
* because the latch nodes load the data lines through the isolation devices
* Each side is two equal halves (2.5 um and 1.5 um in all) because the layout places the
* pairs in common centroid, A B B A, and extraction finds four devices each.
XN1A S SB TAIL VSS sg13_lv_nmos w=1.25u l=0.3u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XN2A SB S TAIL VSS sg13_lv_nmos w=1.25u l=0.3u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XN2B SB S TAIL VSS sg13_lv_nmos w=1.25u l=0.3u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XN1B S SB TAIL VSS sg13_lv_nmos w=1.25u l=0.3u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XP1A S SB VDD VDD sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP2A SB S VDD VDD sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP2B SB S VDD VDD sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XP1B S SB VDD VDD sg13_lv_pmos w=0.75u l=0.3u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* tail, resolves 100 mV at ss within 0.1 ns, in two halves placed one each side of the pairs
XNTA TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNTB TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* SAE inverted and delayed
XPE1 SAEB SAE VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNE1 SAEB SAE VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XPE2 SAED SAEB VDD VDD sg13_lv_pmos w=0.9u l=0.2u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNE2 SAED SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* The latch is precharged only while PCH_N and SAE are both low. Equalising the nodes while
* the tail is still on would pull them both to mid-rail.
XPG1 PRE_X PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG2 PRE SAED PRE_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNG1 PRE PCH_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNG2 PRE SAED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPG3 PREN PRE VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNG3 PREN PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* precharge and equaliser, small since the data line precharge does most of the work
XPP1 S PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPP2 SB PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPP3 S PREN SB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* The tail node is precharged high too. Left near VDD - Vt it discharges through the
* cross-coupled pair when the data lines move and regenerates before SAE.
XPP4 TAIL PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Decision detectors. Each NMOS has its source on the opposite latch node, so it conducts only
* once the nodes are a threshold apart and never while both sag during regeneration. Nothing
* downstream switches early enough to kick back into the latch or to carry the last Q into
* the offset.
XPX1 SETN S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNX1 SETN S SB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPX2 RSTN SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNX2 RSTN SB S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SETN and RSTN are held high during precharge. With both latch nodes high the detectors
* above would leave them near VDD - Vt, and SET would draw crowbar current in standby.
XPX4 SETN PREN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPX5 RSTN PREN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* set
XPX3 SET SETN VDD VDD sg13_lv_pmos w=1.2u l=0.2u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNX3 SET SETN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Output latch, written only while SAE is high. SETN and RSTN are both high before the
* decision, after precharge and after charge sharing with the data lines, so Q holds
* whichever of PCH_N and the fall of SAE comes first.
* The write stacks turn QB over within about 0.1 ns of the detector at ss, into the Q driver.
XNW1 QB SET NW VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNW2 NW SAED VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPW1 QB RSTN PW VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XPW2 PW SAEB VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* stack nodes held while SAE is low, so the edge of SAE leaves no slow leak behind
XNW3 NW SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPW3 PW SAED VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Keeper, feedback weak enough for either write path. Its NMOS side is two minimum devices in series
* rather than one long device, because a long lv NMOS leaks several times more when off.
XPK1 QK QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK1 QK QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK2 QB QK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNK2 QB QK NK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNK3 NK QK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Q driver, 0.1 ns edges at ss into a kit gate and 10 fF of wire, both edges alike
XPQ Q QB VDD VDD sg13_lv_pmos w=2.6u l=0.2u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XNQ Q QB VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=4.28u ps=4.28u
.ends
