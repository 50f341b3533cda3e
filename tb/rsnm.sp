read static noise margin of one cell, each half swept with the other storage node free
.csparam supply={vdd}

Vdd vdd 0 {vdd}

* wordline from a kit buffer, both bitlines held at VDD
Xbwl wl vdd vdd 0 sg13g2_buf_1
Xcell vdd vdd wl vdd 0 0 bitcell

* storage nodes forced through 1 mohm
* Each half is swept on its own with the other node free, which opens the loop without a switch
* inside the cell: the free node's resistor is raised to 1e15 ohm for that sweep. Two sweeps of
* 141 points replace the 141 by 141 grid of both sources, and the mismatch draw is the same cell's.
Vq fq 0 0
Vqb fqb 0 0
Rq fq xcell.q 1e-3
Rqb fqb xcell.qb 1e-3

.control
set num_threads=1
let top = supply + 0.1

* QB half, Q forced
alter rqb 1e15
dc vq -0.1 $&top 0.01

* Q half, QB forced
alter rqb 1e-3
alter rq 1e15
dc vqb -0.1 $&top 0.01

wrdata butterfly.dat dc1.v(xcell.q) dc1.v(xcell.qb) dc2.v(xcell.qb) dc2.v(xcell.q)
.endc
.end
