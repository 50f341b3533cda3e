sequencer smoke test through d_cosim

Vdd vdd 0 {vdd}

* clock, rising at 10 ns and then every 20 ns
Vclk clk_src 0 PULSE(0 {vdd} 10n 50p 50p 9.95n 20n)

* inputs move halfway through the low phase, at 25, 45, 65 and 85 ns
* the first cycle writes 0xF to 0x3F so that the reset at 15 ns has something to clear
Vrstn rstn_src 0 PWL(0 {vdd} 15n {vdd} 15.05n 0 24n 0 24.05n {vdd})
Vce ce_src 0 PWL(0 {vdd} 65n {vdd} 65.05n 0 85n 0 85.05n {vdd})
Vwe we_src 0 PWL(0 {vdd} 45n {vdd} 45.05n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0)
Va5 a5_src 0 PWL(0 {vdd} 65n {vdd} 65.05n 0)
Va4 a4_src 0 PWL(0 {vdd} 25n {vdd} 25.05n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0)
Va3 a3_src 0 PWL(0 {vdd} 65n {vdd} 65.05n 0)
Va2 a2_src 0 PWL(0 {vdd} 65n {vdd} 65.05n 0)
Va1 a1_src 0 PWL(0 {vdd} 25n {vdd} 25.05n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0)
Va0 a0_src 0 PWL(0 {vdd} 65n {vdd} 65.05n 0)
Vd3 d3_src 0 PWL(0 {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 65n {vdd} 65.05n 0)
Vd2 d2_src 0 PWL(0 {vdd} 45n {vdd} 45.05n 0)
Vd1 d1_src 0 PWL(0 {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd} 85n {vdd} 85.05n 0)
Vd0 d0_src 0 PWL(0 {vdd} 45n {vdd} 45.05n 0 65n 0 65.05n {vdd} 85n {vdd} 85.05n 0)

* input drivers
Xbclk clk clk_src vdd 0 sg13g2_buf_1
Xbrstn rstn rstn_src vdd 0 sg13g2_buf_1
Xbce ce ce_src vdd 0 sg13g2_buf_1
Xbwe we we_src vdd 0 sg13g2_buf_1
Xba5 a5 a5_src vdd 0 sg13g2_buf_1
Xba4 a4 a4_src vdd 0 sg13g2_buf_1
Xba3 a3 a3_src vdd 0 sg13g2_buf_1
Xba2 a2 a2_src vdd 0 sg13g2_buf_1
Xba1 a1 a1_src vdd 0 sg13g2_buf_1
Xba0 a0 a0_src vdd 0 sg13g2_buf_1
Xbd3 d3 d3_src vdd 0 sg13g2_buf_1
Xbd2 d2 d2_src vdd 0 sg13g2_buf_1
Xbd1 d1 d1_src vdd 0 sg13g2_buf_1
Xbd0 d0 d0_src vdd 0 sg13g2_buf_1

.include $ROOT/spice/sequencer.sp

Xdut clk rstn ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 wlen rden wp awake ra3 ra2 ra1 ra0
+ cs3 cs2 cs1 cs0 wd3 wd2 wd1 wd0 vdd 0 sequencer

* output loads
Xlawake awake_y awake vdd 0 sg13g2_inv_1
Xlwlen wlen_y wlen vdd 0 sg13g2_inv_1
Xlrden rden_y rden vdd 0 sg13g2_inv_1
Xlwp wp_y wp vdd 0 sg13g2_inv_1
Xlra3 ra3_y ra3 vdd 0 sg13g2_inv_1
Xlra2 ra2_y ra2 vdd 0 sg13g2_inv_1
Xlra1 ra1_y ra1 vdd 0 sg13g2_inv_1
Xlra0 ra0_y ra0 vdd 0 sg13g2_inv_1
Xlcs3 cs3_y cs3 vdd 0 sg13g2_inv_1
Xlcs2 cs2_y cs2 vdd 0 sg13g2_inv_1
Xlcs1 cs1_y cs1 vdd 0 sg13g2_inv_1
Xlcs0 cs0_y cs0 vdd 0 sg13g2_inv_1
Xlwd3 wd3_y wd3 vdd 0 sg13g2_inv_1
Xlwd2 wd2_y wd2 vdd 0 sg13g2_inv_1
Xlwd1 wd1_y wd1 vdd 0 sg13g2_inv_1
Xlwd0 wd0_y wd0 vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(clk) v(awake) v(wlen) v(rden) v(wp) v(ra3) v(ra2) v(ra1) v(ra0)
+ v(cs3) v(cs2) v(cs1) v(cs0) v(wd3) v(wd2) v(wd1) v(wd0)
tran 10p 106n 0 20p

let vsup = mean(v(vdd))
let half = vsup/2
let ok = 1

* slots between nominal clock edges and the reset
compose slot_start values 1n 10n 15n 30n 40n 50n 60n 70n 80n 90n 100n
compose slot_end values 10n 15n 30n 40n 50n 60n 70n 80n 90n 100n 106n
let slots = length(slot_start)

* expected level in each slot: first write, reset, write, read, idle, read
compose want_wlen values 0 1 0 1 0 1 0 0 0 1 0
compose want_awake values 0 1 0 1 1 1 1 0 0 1 1
compose want_wp values 0 1 0 1 0 0 0 0 0 0 0
compose want_rden values 0 0 0 0 0 1 0 0 0 1 0
compose want_ra3 values 0 1 0 1 1 1 1 1 1 0 0
compose want_ra2 values 0 1 0 0 0 0 0 0 0 0 0
compose want_ra1 values 0 1 0 1 1 1 1 1 1 0 0
compose want_ra0 values 0 1 0 1 1 1 1 1 1 0 0
compose want_cs3 values 0 1 0 0 0 0 0 0 0 0 0
compose want_cs2 values 0 0 0 0 0 0 0 0 0 0 0
compose want_cs1 values 0 0 0 1 1 1 1 1 1 0 0
compose want_cs0 values 0 0 0 0 0 0 0 0 0 1 1
compose want_wd3 values 0 1 0 0 0 1 1 1 1 0 0
compose want_wd2 values 0 1 0 1 1 0 0 0 0 0 0
compose want_wd1 values 0 1 0 0 0 1 1 1 1 0 0
compose want_wd0 values 0 1 0 1 1 0 0 0 0 0 0

* accesses: slot, clock rise, write, and which rise of WP or RDEN it is
compose access_slot values 1 3 5 9
compose access_clock values 1 2 3 5
compose access_write values 1 1 0 0
compose access_count values 1 2 1 2

* an output that changes at a slot start is not judged for 1.5 ns, except that in an access
* the buses are judged from the first strobe edge on
let strobe_from = slot_start + 1.5n
let bus_from = slot_start + 1.5n

* strobe edges of each access
* a failed measure leaves its -1 in place, and the window test rejects it
let t_wlen_worst = -1
let access = 0
while access < length(access_slot)
  let slot = access_slot[access]
  let clock = access_clock[access]
  let count = access_count[access]
  let wlen_count = access + 1
  let tc = -1
  let tw = -1
  let ts = -1
  meas tran tc when v(clk)=$&half rise=$&clock
  meas tran tw when v(wlen)=$&half rise=$&wlen_count
  if access_write[access]
    meas tran ts when v(wp)=$&half rise=$&count
  else
    meas tran ts when v(rden)=$&half rise=$&count
  end
  let lo = slot_start[slot]
  let hi = slot_start[slot] + 1.5n
  if (tc lt lo) or (tc gt hi) or (tw lt tc) or (tw gt hi) or (ts lt tc) or (ts gt hi)
    echo "error: access $&access strobes at $&tw $&ts, clock at $&tc"
    let ok = 0
  else
    let first = tw
    if ts lt first
      let first = ts
    end
    let bus_from[slot] = first
  end
  if tw - tc gt t_wlen_worst
    let t_wlen_worst = tw - tc
  end
  let access = access + 1
end

* RA edges: all four rise in the first write, three rise in the second and fall in the last read
let t_ra_worst = -1
foreach edge ra3:rise=1:1 ra2:rise=1:1 ra1:rise=1:1 ra0:rise=1:1 ra3:rise=2:2 ra1:rise=2:2 ra0:rise=2:2 ra3:fall=2:5 ra1:fall=2:5 ra0:fall=2:5
  strslice bit $edge 0 3
  strslice cross $edge 4 6
  strslice clock $edge 11 1
  let tc = -1
  let tr = -1
  meas tran tc when v(clk)=$&half rise=$clock
  meas tran tr when v($bit)=$&half $cross
  if (tc lt 0) or (tr lt tc) or (tr gt tc + 1.5n)
    echo "error: $bit $cross at $&tr, clock at $&tc"
    let ok = 0
  end
  if tr - tc gt t_ra_worst
    let t_ra_worst = tr - tc
  end
end

* every output against its expected level, within 10% of the supply
let from_s = strobe_from
let from_b = bus_from
foreach output s:wlen s:wp s:rden b:awake b:ra3 b:ra2 b:ra1 b:ra0 b:cs3 b:cs2 b:cs1 b:cs0 b:wd3 b:wd2 b:wd1 b:wd0
  strslice kind $output 0 1
  strslice signal $output 2 5
  let want = want_$signal
  let from = from_$kind
  let care = 0*time
  let level = 0*time
  let slot = 0
  while slot < slots
    let begin = slot_start[slot]
    if slot gt 0
      if want[slot] ne want[slot - 1]
        let begin = from[slot]
      end
    end
    let window = (time ge begin) and (time lt slot_end[slot])
    let care = care + window
    let level = level + window*want[slot]
    let slot = slot + 1
  end
  let miss = vecmax(care*abs(v($signal)/vsup - level))
  if miss gt 0.1
    echo "error: $signal off by $&miss of the supply"
    let ok = 0
  end
end

echo "smoke_ok = $&ok"
if ok
  let t_wlen_ns = t_wlen_worst*1e9
  let t_ra_ns = t_ra_worst*1e9
  echo "t_wlen_ns = $&t_wlen_ns"
  echo "t_ra_ns = $&t_ra_ns"
end
.endc

.end
