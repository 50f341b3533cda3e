cell read current, bitline capacitance and slope on one column, against the replica column
Vdd vdd 0 {vdd}

* controls through kit buffers
* PCH_N releases at 2 ns and the wordline, RWL, CS0 and RDEN follow at 2.2 ns
Vpch pch_in 0 pwl(0 0 2n 0 2.05n {vdd})
Vrd rd_in 0 pwl(0 0 2.2n 0 2.25n {vdd})
Xbpch pch_n pch_in vdd 0 sg13g2_buf_1
Xbwl wl rd_in vdd 0 sg13g2_buf_1
Xbrwl rwl rd_in vdd 0 sg13g2_buf_1
Xbcs0 cs0 rd_in vdd 0 sg13g2_buf_1
Xbrden rden rd_in vdd 0 sg13g2_buf_1
Xbcs1 cs1 0 vdd 0 sg13g2_buf_1
Xbcs2 cs2 0 vdd 0 sg13g2_buf_1
Xbcs3 cs3 0 vdd 0 sg13g2_buf_1
Xbwp wp 0 vdd 0 sg13g2_buf_1
Xbwd wd 0 vdd 0 sg13g2_buf_1

* column 0, the read cell at row 0 through an ammeter, 15 idle cells holding 1 on BL
Vicell bl0 blc 0
Xc0 blc blb0 wl vdd 0 0 bitcell
Xc1 bl0 blb0 0 vdd 0 0 bitcell
Xc2 bl0 blb0 0 vdd 0 0 bitcell
Xc3 bl0 blb0 0 vdd 0 0 bitcell
Xc4 bl0 blb0 0 vdd 0 0 bitcell
Xc5 bl0 blb0 0 vdd 0 0 bitcell
Xc6 bl0 blb0 0 vdd 0 0 bitcell
Xc7 bl0 blb0 0 vdd 0 0 bitcell
Xc8 bl0 blb0 0 vdd 0 0 bitcell
Xc9 bl0 blb0 0 vdd 0 0 bitcell
Xc10 bl0 blb0 0 vdd 0 0 bitcell
Xc11 bl0 blb0 0 vdd 0 0 bitcell
Xc12 bl0 blb0 0 vdd 0 0 bitcell
Xc13 bl0 blb0 0 vdd 0 0 bitcell
Xc14 bl0 blb0 0 vdd 0 0 bitcell
Xc15 bl0 blb0 0 vdd 0 0 bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

* bitline wire estimate, 0.3 fF a cell (Metal2, about 3 um at 0.1 fF/um)
Cbl0 bl0 0 4.8f
Cblb0 blb0 0 4.8f

* precharge on every pair, the unused pairs have nothing else
Xp0 bl0 blb0 pch_n vdd precharge
Xp1 bl1 blb1 pch_n vdd precharge
Xp2 bl2 blb2 pch_n vdd precharge
Xp3 bl3 blb3 pch_n vdd precharge
Xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs3 cs2 cs1 cs0 rden wp wd dl dlb vdd 0 colmux

* data lines, precharge and wire estimate of 5 fF
Xpd dl dlb pch_n vdd precharge
Cdl dl 0 5f
Cdlb dlb 0 5f

* sense amplifier, idle with SAE low, loading the data lines as in a read
Xbsae sae 0 vdd 0 sg13g2_buf_1
Xsa dl dlb pch_n sae q vdd 0 sense_amp
Xbq qload q vdd 0 sg13g2_buf_1

* replica column on the same controls
Xrep rbl rwl pch_n vdd 0 0 replica_col

.control
set num_threads=1
save v(bl0) v(rbl) i(vicell)
tran 5p 12n 0 5p

* window from 50 mV to 250 mV below VDD on both lines
let vtop = v(bl0)[0] - 0.05
let vbot = v(bl0)[0] - 0.25
let rtop = v(rbl)[0] - 0.05
let rbot = v(rbl)[0] - 0.25
let t1 = -1
let t2 = -1
let r1 = -1
let r2 = -1
meas tran t1 when v(bl0)=vtop fall=1
meas tran t2 when v(bl0)=vbot fall=1
meas tran r1 when v(rbl)=rtop fall=1
meas tran r2 when v(rbl)=rbot fall=1
if t1 < 2n or t2 <= t1 or r1 < 2n or r2 <= r1
  echo "error: a line did not cross its window"
  quit 1
end

let qcell = 0
meas tran qcell integ i(vicell) from=t1 to=t2
if qcell <= 0
  echo "error: no cell charge in the window"
  quit 1
end
let icell_ua = qcell / (t2 - t1) * 1e6
let cbl_ff = qcell / 0.2 * 1e15
let slope_v_per_ns = 0.2 / (t2 - t1) * 1e-9
let replica_ratio = (t2 - t1) / (r2 - r1)
echo "icell_ua = $&icell_ua"
echo "cbl_ff = $&cbl_ff"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "replica_ratio = $&replica_ratio"
.endc
.end
