replica comparator firing once RBL crosses VREF

.csparam supply={vdd}
.option method=gear

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference divider, four equal kit resistors for 0.75 VDD
XRREF1 vbench vref 0 rppd w=0.5u l=5u
XRREF2 vref ref1 0 rppd w=0.5u l=5u
XRREF3 ref1 ref2 0 rppd w=0.5u l=5u
XRREF4 ref2 0 0 rppd w=0.5u l=5u

* replica bitline, a 0.5 V/ns fall from 2 ns through a kit resistor into the column's capacitance
Vramp ramp 0 pwl(0 {vdd} 2n {vdd} {2n+vdd*2n} 0)
XRRBL ramp rbl 0 rppd w=0.5u l=2u
Crbl rbl 0 25f

* controls from the row decoder and the sequencer, through kit buffers
Vwleni wleniin 0 pwl(0 0 1n 0 1.03n {vdd})
Vrwl rwlin 0 pwl(0 0 1.8n 0 1.83n {vdd})
Vrden rdenin 0 pwl(0 0 1n 0 1.03n {vdd})
XBWLENI wleni wleniin vbench 0 sg13g2_buf_1
XBRWL rwl rwlin vbench 0 sg13g2_buf_1
XBRDEN rden rdenin vbench 0 sg13g2_buf_2

XCMP rbl vref rden rwl wleni stop sae vdd 0 rep_cmp

* STOP into the row gates, SAE into the gates of four sense amplifiers and its wire
Cstop stop 0 40f
XLSN vbench sae vbench 0 sg13_lv_nmos w=19u l=0.13u ng=1 ad=6.46p as=6.46p pd=39.4u ps=39.4u
XLSP 0 sae 0 vbench sg13_lv_pmos w=18u l=0.13u ng=1 ad=6.12p as=6.12p pd=37.4u ps=37.4u
Csae sae 0 20f

.control
set num_threads=1
save v(rbl) v(vref) v(sae)
tran 5p 6n 0 20p

let half = supply / 2
let t_cross = -1
let t_sae = -1
meas tran t_cross when v(rbl)=v(vref) fall=1
meas tran t_sae when v(sae)=half rise=1
if t_cross > 0
  if t_sae > 0
    let fire_ns = (t_sae - t_cross) * 1e9
    echo "fire_ns = $&fire_ns"
  else
    echo "Error: SAE never rose"
  end
else
  echo "Error: RBL never crossed VREF"
end
.endc
.end
