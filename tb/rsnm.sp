read static noise margin of one cell, both halves from one two-dimensional sweep
Vdd vdd 0 {vdd}

* wordline from a kit buffer, both bitlines held at VDD
Xbwl wl vdd vdd 0 sg13g2_buf_1
Xcell vdd vdd wl vdd 0 0 bitcell

* both storage nodes forced
* Each source carries the current of its own half alone, so a half's transfer curve is where its
* source carries none and no switch is needed to open the loop. The sweep runs 0.1 V past both rails
* so that the stable points lie inside the grid.
Vq xcell.q 0 0
Vqb xcell.qb 0 0
.dc vq -0.1 {vdd+0.1} 0.01 vqb -0.1 {vdd+0.1} 0.01

.control
set num_threads=1
save v(xcell.q) v(xcell.qb) i(vq) i(vqb)
run
wrdata butterfly.dat v(xcell.q) v(xcell.qb) i(vq) i(vqb)
.endc
.end
