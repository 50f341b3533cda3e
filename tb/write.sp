phetimedsram write: wordline and PCH_N edges at the end of a write, and the cell written
.include $ROOT/tb/column_slice.inc

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vrsup vrsup 0 {vdd}
XR1 vrsup vref 0 rppd w=0.5e-6 l=20e-6
XR2 vref vr2 0 rppd w=0.5e-6 l=20e-6
XR3 vr2 vr3 0 rppd w=0.5e-6 l=20e-6
XR4 vr3 0 0 rppd w=0.5e-6 l=20e-6

* row 5 written 0, 1 and 0 at 20, 40 and 60 ns, so the last two writes flip the cell whatever its
* power-up state; strobes end at each falling edge
Vra3 sra3 0 0
Vra2 sra2 0 {vdd}
Vra1 sra1 0 0
Vra0 sra0 0 {vdd}
Vcs0 scs0 0 {vdd}
Vcs1 scs1 0 0
Vcs2 scs2 0 0
Vcs3 scs3 0 0
Vwd swd 0 PWL(0 0 40.3n 0 40.4n {vdd} 60.3n {vdd} 60.4n 0)
Vwlen swlen 0 PWL(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0
+ 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0)
Vpre spre 0 PWL(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0
+ 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0)
Vwp swp 0 PWL(0 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd} 50.3n {vdd} 50.4n 0
+ 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0)
Vrden srden 0 0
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

.option method=gear klu
.control
set num_threads=1
save v(vdd) v(xs.wl5) v(xs.pch_n) v(xs.bl0) v(xs.xc5.q) v(xs.bl0) v(xs.blb0) v(xs.stop)
* a 50 ps step moves the edge timings by under 1% against 20 ps at less than half the cost
tran 10p 80n 0 50p

meas tran vsup find v(vdd) at=1n
let half = vsup / 2
meas tran t_wl_rise when v(xs.wl5)=$&half rise=1 from=40n
meas tran t_q_one when v(xs.xc5.q)=$&half rise=1 from=40n
meas tran t_wl_off when v(xs.wl5)=$&half fall=1 from=50n
meas tran t_pch_on when v(xs.pch_n)=$&half fall=1 from=50n
meas tran q_one find v(xs.xc5.q) at=59n
meas tran t_wl_rise2 when v(xs.wl5)=$&half rise=1 from=60n
meas tran t_q_zero when v(xs.xc5.q)=$&half fall=1 from=60n
meas tran t_wl_off2 when v(xs.wl5)=$&half fall=1 from=70n
meas tran t_pch_on2 when v(xs.pch_n)=$&half fall=1 from=70n
meas tran q_zero find v(xs.xc5.q) at=79n
meas tran stop_peak max v(xs.stop) from=20n to=80n

let t_write1_ns = (t_q_one - t_wl_rise) * 1e9
let t_write0_ns = (t_q_zero - t_wl_rise2) * 1e9
let t_wl_off_ns = (t_wl_off - 50n) * 1e9
let t_pch_on_ns = (t_pch_on - 50n) * 1e9
let pch_after_wl_ns = (t_pch_on - t_wl_off) * 1e9
let pch_after_wl2_ns = (t_pch_on2 - t_wl_off2) * 1e9
let write_ok = (q_one gt half) & (q_zero lt half) & (stop_peak lt half)
echo "t_write1_ns = $&t_write1_ns"
echo "t_write0_ns = $&t_write0_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_pch_on_ns = $&t_pch_on_ns"
echo "pch_after_wl_ns = $&pch_after_wl_ns"
echo "pch_after_wl_ns = $&pch_after_wl2_ns"
echo "write_ok = $&write_ok"
.endc
.end
