phetimedsram seq_reset_glitch: strobes of the routed sequencer's cells while RSTN is asserted

.include $ROOT/spice/seq_cells.sp

Vdd vdd 0 {vdd}

* clock every 20 ns from 10 ns, stopped low from 100 ns
Vclk clk_src 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0
+ 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0 130n 0 130.05n {vdd}
+ 140n {vdd} 140.05n 0 150n 0 150.05n {vdd} 160n {vdd} 160.05n 0)

* write, read, write from 10 ns, which leaves the access and read toggles and their copies at 1;
* RSTN falls at 65 ns in the low phase. After its release, one write at 90 ns leaves the access and
* write toggles at 1, CE is low at 130 ns and the clock stops, and RSTN falls in standby at 175 ns
Vrstn rstn_src 0 PWL(0 0 5n 0 5.05n {vdd} 65n {vdd} 65.05n 0 75n 0 75.05n {vdd} 175n {vdd} 175.05n 0)
Vce ce_src 0 PWL(0 {vdd} 120n {vdd} 120.05n 0)
Vwe we_src 0 PWL(0 {vdd} 25n {vdd} 25.05n 0 45n 0 45.05n {vdd})
Vlow low 0 0

Xbclk clk clk_src vdd 0 sg13g2_buf_1
Xbrstn rstn rstn_src vdd 0 sg13g2_buf_1
Xbce ce ce_src vdd 0 sg13g2_buf_1
Xbwe we we_src vdd 0 sg13g2_buf_1

Xdut clk rstn ce we low low low low low low low low low low pre_n wlen rden wp awake ra3 ra2 ra1 ra0
+ cs3 cs2 cs1 cs0 wd3 wd2 wd1 wd0 vdd 0 seq_cells

* strobes into the kit buffers that take them in the macro
Xlwlen wlen_y wlen vdd 0 sg13g2_buf_1
Xlpre pre_n_y pre_n vdd 0 sg13g2_buf_1
Xlrden rden_y rden vdd 0 sg13g2_buf_2
Xlwp wp_y wp vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(rstn) v(wlen) v(pre_n) v(rden) v(wp) v(wlen_y) v(rden_y) v(wp_y)
tran 1p 185n 0 20p

* the strobes must have been high in the accesses, or the windows below prove nothing
meas tran wlen_access max v(wlen) from=50n to=60n
meas tran rden_access max v(rden) from=30n to=40n
meas tran wp_access max v(wp) from=90n to=100n

* largest level on each strobe and buffer output from RSTN's fall to 5 ns after it
meas tran wlen_reset_low max v(wlen_y) from=64.9n to=70n
meas tran rden_reset_low max v(rden_y) from=64.9n to=70n
meas tran wlen_reset_standby max v(wlen_y) from=174.9n to=180n
meas tran wp_reset_standby max v(wp_y) from=174.9n to=180n
meas tran wlen_pin_low max v(wlen) from=64.9n to=70n
meas tran rden_pin_low max v(rden) from=64.9n to=70n
meas tran wlen_pin_standby max v(wlen) from=174.9n to=180n
meas tran wp_pin_standby max v(wp) from=174.9n to=180n
.endc
.end
