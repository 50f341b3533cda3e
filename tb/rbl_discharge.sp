replica bitline held with RWL off and discharged with it on

.csparam supply={vdd}
.option method=gear

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

XREP rbl rwl pch_n vdd 0 0 replica_col

* the comparator's input gate on RBL
XLOAD 0 rbl 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Precharge until 1 ns, RWL off until 5 ns, then on. Both come through kit buffers as from the
* row decoder and the sequencer.
Vpch pchin 0 pwl(0 0 1n 0 1.03n {vdd})
Vrwl rwlin 0 pwl(0 0 5n 0 5.03n {vdd})
XBPCH pch_n pchin vbench 0 sg13g2_buf_2
XBRWL rwl rwlin vbench 0 sg13g2_buf_1
Cpch pch_n 0 30f

.control
set num_threads=1
save v(rbl) v(rwl)
tran 5p 9n 0 20p

let half = supply / 2
let level = 0.75 * supply
let t_rwl = -1
let t_level = -1
meas tran rbl_least min v(rbl) from=1.5n to=5n
meas tran rbl_most max v(rbl) from=1.5n to=5n
meas tran t_rwl when v(rwl)=half rise=1
meas tran t_level when v(rbl)=level fall=1 from=5n
if t_rwl > 0
  if t_level > t_rwl
    let fall_ns = (t_level - t_rwl) * 1e9
    * the held line may sit a little above VDD after PCH_N rises, so the larger departure counts
    let droop_mv = (supply - rbl_least) * 1000
    if (rbl_most - supply) * 1000 > droop_mv
      let droop_mv = (rbl_most - supply) * 1000
    end
    echo "fall_ns = $&fall_ns"
    echo "droop_mv = $&droop_mv"
  else
    echo "Error: RBL did not fall after RWL rose"
  end
else
  echo "Error: RWL never rose"
end
.endc
.end
