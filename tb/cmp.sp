replica comparator with its loads, a read and then a write

.csparam supply={vdd}
.option method=gear

* The comparator has its own supply so its current can be measured alone.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* reference divider, four equal kit resistors for 0.75 VDD
XRREF1 vbench vref 0 rppd w=0.5u l=5u
XRREF2 vref ref1 0 rppd w=0.5u l=5u
XRREF3 ref1 ref2 0 rppd w=0.5u l=5u
XRREF4 ref2 0 0 rppd w=0.5u l=5u

* replica bitline, a 0.5 V/ns ramp in the read and again in the write, through a kit
* resistor into the replica column's capacitance
Vramp ramp 0 pwl(0 {vdd} 2n {vdd} {2n+vdd*2n} 0 11.5n 0 11.6n {vdd} 22n {vdd} {22n+vdd*2n} 0 31.5n 0 31.6n {vdd})
XRRBL ramp rbl 0 rppd w=0.5u l=2u
Crbl rbl 0 25f

* controls from the row decoder and the sequencer, through kit buffers
Vwleni wleniin 0 pwl(0 0 1n 0 1.03n {vdd} 11n {vdd} 11.03n 0 21n 0 21.03n {vdd} 31n {vdd} 31.03n 0)
Vrwl rwlin 0 pwl(0 0 1.8n 0 1.83n {vdd} 11.3n {vdd} 11.33n 0 21.8n 0 21.83n {vdd} 31.3n {vdd} 31.33n 0)
Vrden rdenin 0 pwl(0 0 1n 0 1.03n {vdd} 11n {vdd} 11.03n 0)
XBWLENI wleni wleniin vbench 0 sg13g2_buf_1
XBRWL rwl rwlin vbench 0 sg13g2_buf_1
XBRDEN rden rdenin vbench 0 sg13g2_buf_2

XCMP rbl vref rden rwl wleni stop sae vdd 0 rep_cmp

* loads: the row decoder's row gates on STOP, four sense amplifiers and wire on SAE
Cstop stop 0 40f
XSA0 vbench vbench vbench sae q0 vbench 0 sense_amp
XSA1 vbench vbench vbench sae q1 vbench 0 sense_amp
XSA2 vbench vbench vbench sae q2 vbench 0 sense_amp
XSA3 vbench vbench vbench sae q3 vbench 0 sense_amp
Csae sae 0 20f

.control
set num_threads=1
save v(rbl) v(vref) v(sae) v(stop) i(vdd)
tran 5p 36n 0 20p

let half = supply / 2
let isupply = -i(vdd)

meas tran i_on avg isupply from=1.3n to=1.75n
meas tran i_stop avg isupply from=6n to=10.5n
meas tran i_off avg isupply from=34n to=36n

let t_cross = -1
let t_sae = -1
meas tran t_cross when v(rbl)=v(vref) fall=1
meas tran t_sae when v(sae)=half rise=1
meas tran stop_read max v(stop) from=5n to=10.5n
meas tran stop_cleared max v(stop) from=13n to=20n
meas tran stop_write max v(stop) from=21n to=36n
meas tran sae_write max v(sae) from=21n to=36n

* the stop latch must have set in the read and stayed clear through the write
let stop_clear_ok = 0
if stop_read > 0.9 * supply
  if stop_cleared < 0.1 * supply
    if stop_write < 0.1 * supply
      if sae_write < 0.1 * supply
        let stop_clear_ok = 1
      end
    end
  end
end

let i_on_ua = i_on * 1e6
let i_stop_ua = i_stop * 1e6
let i_off_na = i_off * 1e9
echo "i_on_ua = $&i_on_ua"
echo "i_stop_ua = $&i_stop_ua"
echo "i_off_na = $&i_off_na"
echo "stop_clear_ok = $&stop_clear_ok"
if t_cross > 0
  if t_sae > t_cross
    let t_sae_ns = (t_sae - t_cross) * 1e9
    echo "t_sae_ns = $&t_sae_ns"
  else
    echo "Error: SAE rose before RBL crossed VREF"
  end
else
  echo "Error: RBL never crossed VREF"
end
.endc
.end
