phetimedsram col_read: one column read, cell current, bitline capacitance, crossing to SAE and split
.include $ROOT/tb/column_slice.inc

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vrsup vrsup 0 {vdd}
XR1 vrsup vref 0 rppd w=0.5e-6 l=20e-6
XR2 vref vr2 0 rppd w=0.5e-6 l=20e-6
XR3 vr2 vr3 0 rppd w=0.5e-6 l=20e-6
XR4 vr3 0 0 rppd w=0.5e-6 l=20e-6

* a write of 0 to row 5 at 20 ns, its read at 40 ns; strobes end at each falling edge
Vra3 sra3 0 0
Vra2 sra2 0 {vdd}
Vra1 sra1 0 0
Vra0 sra0 0 {vdd}
Vcs0 scs0 0 {vdd}
Vcs1 scs1 0 0
Vcs2 scs2 0 0
Vcs3 scs3 0 0
Vwd swd 0 0
Vwlen swlen 0 PWL(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0)
Vpre spre 0 PWL(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0)
Vwp swp 0 PWL(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0)
Vrden srden 0 PWL(0 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0)
XB1 ra3 sra3 vbench 0 sg13g2_buf_1
XB2 ra2 sra2 vbench 0 sg13g2_buf_1
XB3 ra1 sra1 vbench 0 sg13g2_buf_1
XB4 ra0 sra0 vbench 0 sg13g2_buf_1
XB5 cs0 scs0 vbench 0 sg13g2_buf_1
XB6 cs1 scs1 vbench 0 sg13g2_buf_1
XB7 cs2 scs2 vbench 0 sg13g2_buf_1
XB8 cs3 scs3 vbench 0 sg13g2_buf_1
XB9 wd swd vbench 0 sg13g2_buf_1
XB10 wlen swlen vbench 0 sg13g2_buf_1
XB11 pre_n spre vbench 0 sg13g2_buf_1
XB12 wp swp vbench 0 sg13g2_buf_2
XB13 rden srden vbench 0 sg13g2_buf_2

XS vdd vref ra3 ra2 ra1 ra0 wlen rden pre_n cs3 cs2 cs1 cs0 wp wd q column_slice
XLQ ql q vbench 0 sg13g2_inv_1
CQ q 0 10f

.option method=gear
.control
set num_threads=1
save v(vdd) v(vref) v(q) v(xs.wl5) v(xs.rbl) v(xs.sae) v(xs.bl0) v(xs.blb0) v(xs.dl) v(xs.dlb) v.xs.vcell#branch
tran 10p 60n 0 20p

meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran t_wl when v(xs.wl5)=$&half rise=1 from=40n

* the slope window starts from BL0's level as the wordline rises, because BL0 dips about 20 mV at
* 1.32 V when RDEN opens, before the cell conducts
meas tran bl_start find v(xs.bl0) at=$&t_wl
let top = bl_start - 0.02
let low = bl_start - 0.08
meas tran t_cross when v(xs.rbl)=v(vref) fall=1 from=40n
meas tran t_sae when v(xs.sae)=$&half rise=1 from=40n
meas tran t_top when v(xs.bl0)=$&top fall=1 from=$&t_wl
meas tran t_low when v(xs.bl0)=$&low fall=1 from=$&t_wl
let t_early = t_wl + 100p
meas tran icell avg v.xs.vcell#branch from=$&t_early to=$&t_sae
meas tran dl_at find v(xs.dl) at=$&t_sae
meas tran dlb_at find v(xs.dlb) at=$&t_sae
meas tran bl_at find v(xs.bl0) at=$&t_sae
meas tran blb_at find v(xs.blb0) at=$&t_sae
meas tran q_end find v(q) at=59n

let slope = 0.06 / (t_low - t_top) / 1e9
let cbl = icell / (slope * 1e9)
let icell_ua = icell * 1e6
let cbl_ff = cbl * 1e15
let t_sae_ns = (t_sae - t_cross) * 1e9
let split_mv = (dlb_at - dl_at) * 1000
let bl_split_mv = (blb_at - bl_at) * 1000
let q_ok = q_end lt half
echo "icell_ua = $&icell_ua"
echo "slope_v_per_ns = $&slope"
echo "cbl_ff = $&cbl_ff"
echo "t_sae_ns = $&t_sae_ns"
echo "split_mv = $&split_mv"
echo "bl_split_mv = $&bl_split_mv"
echo "q_ok = $&q_ok"
.endc
.end
