sense amplifier input offset by bisection

.csparam supply={vdd}

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* data line sources through the kit's poly resistors, with colmux and wire load
Vdl dlsource 0 {vdd-0.1}
Vdlb dlbsource 0 {vdd-0.1}
XRDL dlsource dl 0 rppd w=0.5u l=2u
XRDLB dlbsource dlb 0 rppd w=0.5u l=2u
Cdl dl 0 30f
Cdlb dlb 0 30f

* controls
Vpchin pchin 0 pwl(0 0 1n 0 1.03n {vdd})
Vsaein saein 0 pwl(0 0 2.5n 0 2.53n {vdd})
XBPCH pch_n pchin vbench 0 sg13g2_buf_1
XBSAE sae saein vbench 0 sg13g2_buf_2
* the other three sense amplifiers and the wire on SAE
Csae sae 0 40f

XSA dl dlb pch_n sae q vdd 0 sense_amp

* output load
XQLOAD qload q vbench 0 sg13g2_buf_1
Cq q 0 10f

.control
set num_threads=1
save v(q)
shell rm -f sa_trials.txt
let vcm = supply - 0.1
let low = -0.06
let high = 0.06
let trial = 0

* two bracket trials, eight bisection steps, then both ends of the final bracket again
while trial < 12
  if trial = 0
    let vdiff = high
  end
  if trial = 1
    let vdiff = low
  end
  if trial > 1
    let vdiff = (low + high) / 2
  end
  if trial = 10
    let vdiff = low
  end
  if trial = 11
    let vdiff = high
  end
  let vplus = vcm + vdiff / 2
  let vminus = vcm - vdiff / 2
  alter vdl dc = $&vplus
  alter vdlb dc = $&vminus
  tran 5p 6.5n 0 20p
  let vq = v(q)[length(v(q)) - 1]
  echo $&vdiff $&vq $&supply >> sa_trials.txt
  if trial > 1
    if trial < 10
      if vq > supply / 2
        let high = vdiff
      else
        let low = vdiff
      end
    end
  end
  destroy all
  let trial = trial + 1
end
.endc
.end
