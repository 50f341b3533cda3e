sense amplifier resolving a 30 mV split of either sign

.csparam supply={vdd}
.option method=gear

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* Each data line starts at VDD and is pulled 30 mV down in turn, DL in reads 1 and 3 and
* DLB in read 2, through a kit resistor into the colmux and wire load.
Vdl dlsource 0 pwl(0 {vdd} 1.5n {vdd} 2.5n {vdd-0.03} 6.5n {vdd-0.03} 6.6n {vdd}
+ 21.5n {vdd} 22.5n {vdd-0.03} 26.5n {vdd-0.03} 26.6n {vdd})
Vdlb dlbsource 0 pwl(0 {vdd} 11.5n {vdd} 12.5n {vdd-0.03} 16.5n {vdd-0.03} 16.6n {vdd})
XRDL dlsource dl 0 rppd w=0.5u l=2u
XRDLB dlbsource dlb 0 rppd w=0.5u l=2u
Cdl dl 0 15f
Cdlb dlb 0 15f

* a 10 ns cycle: precharge released at 1 ns, SAE from 3 ns to 6 ns
Vpch pchin 0 pwl(0 0 1n 0 1.03n {vdd} 6.5n {vdd} 6.53n 0 11n 0 11.03n {vdd} 16.5n {vdd} 16.53n 0
+ 21n 0 21.03n {vdd} 26.5n {vdd} 26.53n 0)
Vsae saein 0 pwl(0 0 3n 0 3.03n {vdd} 6n {vdd} 6.03n 0 13n 0 13.03n {vdd} 16n {vdd} 16.03n 0
+ 23n 0 23.03n {vdd} 26n {vdd} 26.03n 0)
XBPCH pch_n pchin vbench 0 sg13g2_buf_1
XBSAE sae saein vbench 0 sg13g2_buf_2
Csae sae 0 40f

XSA dl dlb pch_n sae q vdd 0 sense_amp

* Q into a kit gate and its wire
XQLOAD qload q vbench 0 sg13g2_buf_1
Cq q 0 10f

.control
set num_threads=1
save v(q) v(sae)
tran 5p 30n 0 20p

* Q is read at the end of each cycle, and must be 0, 1, 0
let high = 0.9 * supply
let low = 0.1 * supply
meas tran q1 find v(q) at=9.5n
meas tran q2 find v(q) at=19.5n
meas tran q3 find v(q) at=29.5n
let resolve_ok = 0
if q1 < low
  if q2 > high
    if q3 < low
      let resolve_ok = 1
    end
  end
end
echo "resolve_ok = $&resolve_ok"
.endc
.end
