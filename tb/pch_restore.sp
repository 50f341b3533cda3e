precharge restoring a bitline pair after a write

.csparam supply={vdd}
.option method=gear

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

XPRE bl blb pch_n vdd precharge

* bitline, its cells and the column mux
Cbl bl 0 25f
Cblb blb 0 25f

* A write driver pulls BL to ground from 1 ns to 4 ns while the precharge is off. PCH_N falls
* at 5 ns, driven like the row of sixteen precharges.
XWD bl wd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vwd wdin 0 pwl(0 0 1n 0 1.03n {vdd} 4n {vdd} 4.03n 0)
Vpch pchin 0 pwl(0 {vdd} 5n {vdd} 5.03n 0)
XBWD wd wdin vbench 0 sg13g2_buf_1
XBPCH pch_n pchin vbench 0 sg13g2_buf_2
Cpch pch_n 0 30f

.control
set num_threads=1
save v(bl) v(blb) v(pch_n)
tran 5p 10n 0 20p

let half = supply / 2
let near = supply - 0.05
let t_release = -1
let t_bl = -1
meas tran bl_low find v(bl) at=4.5n
meas tran blb_high find v(blb) at=4.5n
meas tran t_release when v(pch_n)=half fall=1
meas tran t_bl when v(bl)=near rise=1
meas tran split_end find v(blb) at=10n
meas tran bl_end find v(bl) at=10n

* the write must have left a full swing, and the pair must end equal
let ok = 1
if bl_low > 0.1 * supply
  let ok = 0
end
if blb_high < 0.9 * supply
  let ok = 0
end
if t_release < 4n
  let ok = 0
end
if t_bl < t_release
  let ok = 0
end
if abs(split_end - bl_end) > 0.05
  let ok = 0
end
if ok > 0.5
  let restore_ns = (t_bl - t_release) * 1e9
  echo "restore_ns = $&restore_ns"
else
  echo "Error: no full swing before the precharge, or the pair was not restored"
end
.endc
.end
