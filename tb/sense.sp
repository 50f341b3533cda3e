sense amplifier on its data lines, four reads of column 0

.csparam supply={vdd}
.option method=gear

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* four bitline pairs, each with its precharge and bitline capacitance
XPRE0 bl0 blb0 pch_n vdd precharge
XPRE1 bl1 blb1 pch_n vdd precharge
XPRE2 bl2 blb2 pch_n vdd precharge
XPRE3 bl3 blb3 pch_n vdd precharge
Cbl0 bl0 0 20f
Cblb0 blb0 0 20f
Cbl1 bl1 0 20f
Cblb1 blb1 0 20f
Cbl2 bl2 0 20f
Cblb2 blb2 0 20f
Cbl3 bl3 0 20f
Cblb3 blb3 0 20f

XMUX bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs3 cs2 cs1 cs0 rden wp wd dl dlb vdd 0 colmux

* data lines, their precharge and wire
XPRED dl dlb pch_n vdd precharge
Cdl dl 0 5f
Cdlb dlb 0 5f

XSA dl dlb pch_n sae q vdd 0 sense_amp

* Q into a kit gate and its wire
XQLOAD qload q vbench 0 sg13g2_buf_1
Cq q 0 10f

* The cell is a small long-channel NMOS on each bitline of column 0. Its gate rises 0.5 ns
* into the access and SAE 0.8 ns later. Reads 1 to 4 return 0 1 0 1. In reads 1 and 4 the
* precharge comes before SAE falls, in reads 2 and 3 after it.
XCELL0 bl0 wlzero 0 0 sg13_lv_nmos w=0.15u l=1.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCELL1 blb0 wlone 0 0 sg13_lv_nmos w=0.15u l=1.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* controls, a 20 ns cycle from a rising edge at 1 ns
Vpch pchin 0 pwl(0 0 1n 0 1.03n {vdd} 11.3n {vdd} 11.33n 0 21n 0 21.03n {vdd} 31.6n {vdd} 31.63n 0
+ 41n 0 41.03n {vdd} 51.6n {vdd} 51.63n 0 61n 0 61.03n {vdd} 71.3n {vdd} 71.33n 0)
Vsae saein 0 pwl(0 0 2.3n 0 2.33n {vdd} 11.6n {vdd} 11.63n 0 22.3n 0 22.33n {vdd} 31.3n {vdd} 31.33n 0
+ 42.3n 0 42.33n {vdd} 51.3n {vdd} 51.33n 0 62.3n 0 62.33n {vdd} 71.6n {vdd} 71.63n 0)
Vrden rdenin 0 pwl(0 0 1n 0 1.03n {vdd} 11n {vdd} 11.03n 0 21n 0 21.03n {vdd} 31n {vdd} 31.03n 0
+ 41n 0 41.03n {vdd} 51n {vdd} 51.03n 0 61n 0 61.03n {vdd} 71n {vdd} 71.03n 0)
Vwl0 wlzeroin 0 pwl(0 0 1.5n 0 1.53n {vdd} 11n {vdd} 11.03n 0 41.5n 0 41.53n {vdd} 51n {vdd} 51.03n 0)
Vwl1 wlonein 0 pwl(0 0 21.5n 0 21.53n {vdd} 31n {vdd} 31.03n 0 61.5n 0 61.53n {vdd} 71n {vdd} 71.03n 0)
Vhigh high 0 {vdd}
Vlow low 0 0
XBPCH pch_n pchin vbench 0 sg13g2_buf_2
XBSAE sae saein vbench 0 sg13g2_buf_4
XBRDEN rden rdenin vbench 0 sg13g2_buf_1
XBCS0 cs0 high vbench 0 sg13g2_buf_1
XBCS1 cs1 low vbench 0 sg13g2_buf_1
XBCS2 cs2 low vbench 0 sg13g2_buf_1
XBCS3 cs3 low vbench 0 sg13g2_buf_1
XBWP wp low vbench 0 sg13g2_buf_1
XBWD wd low vbench 0 sg13g2_buf_1
XBWL0 wlzero wlzeroin vbench 0 sg13g2_buf_1
XBWL1 wlone wlonein vbench 0 sg13g2_buf_1

* the other three sense amplifiers and the wire on SAE
Csae sae 0 50f

.control
set num_threads=1
save v(dl) v(dlb) v(sae) v(q) v(pch_n) v(wlzero) v(wlone)
tran 5p 81n 0 20p

let half = supply / 2
let tenth = supply / 10
let level = 0.9 * supply
let worst_split = 1
let worst_disturb = 0
let slowest_q = 0
let q_ok = 1
let found = 1
let read = 0
while read < 4
  let start = 1n + 20n * read
  let edge = start + 19.8n
  let expect = read - 2 * floor(read / 2)

  let t_release = -1
  let t_cell = -1
  let t_begin = -1
  let t_sense = -1
  meas tran t_release when v(pch_n)=half rise=1 from=$&start
  meas tran t_begin when v(sae)=tenth rise=1 from=$&start
  meas tran t_sense when v(sae)=half rise=1 from=$&start
  if expect > 0.5
    meas tran t_cell when v(wlone)=half rise=1 from=$&start
  else
    meas tran t_cell when v(wlzero)=half rise=1 from=$&start
  end
  if t_release < 0
    let found = 0
  end
  if t_cell < t_release
    let found = 0
  end
  if t_begin < t_cell
    let found = 0
  end

  meas tran dl_at find v(dl) at=$&t_sense
  meas tran dlb_at find v(dlb) at=$&t_sense
  meas tran q_end find v(q) at=$&edge

  * the line that no cell pulls is DLB when the read returns 0 and DL when it returns 1
  if expect > 0.5
    let split = dl_at - dlb_at
    meas tran high_min min v(dl) from=$&t_cell to=$&t_begin
    meas tran high_max max v(dl) from=$&t_cell to=$&t_begin
    if q_end < level
      let q_ok = 0
    end
  else
    let split = dlb_at - dl_at
    meas tran high_min min v(dlb) from=$&t_cell to=$&t_begin
    meas tran high_max max v(dlb) from=$&t_cell to=$&t_begin
    if q_end > supply - level
      let q_ok = 0
    end
  end

  * Q changes in reads 2 to 4
  if read > 0
    let t_q = -1
    meas tran t_q when v(q)=half cross=1 from=$&t_sense
    if t_q < t_sense
      let found = 0
    end
    if t_q - t_sense > slowest_q
      let slowest_q = t_q - t_sense
    end
  end

  let disturb = supply - high_min
  if high_max - supply > disturb
    let disturb = high_max - supply
  end
  if split < worst_split
    let worst_split = split
  end
  if disturb > worst_disturb
    let worst_disturb = disturb
  end
  let read = read + 1
end

* the split is taken in the direction of the data, the smallest of the four reads
if found > 0.5
  let dl_split_mv = worst_split * 1000
  let dl_disturb_mv = worst_disturb * 1000
  let sae_to_q_ns = slowest_q * 1e9
  echo "dl_split_mv = $&dl_split_mv"
  echo "dl_disturb_mv = $&dl_disturb_mv"
  echo "q_ok = $&q_ok"
  echo "sae_to_q_ns = $&sae_to_q_ns"
else
  echo "Error: an edge of PCH_N, the cell, SAE or Q is missing"
end
.endc
.end
