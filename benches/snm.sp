* snm: butterfly hold and read static noise margins of sram8t beside sram6t
* Each cell has one storage net forced from the sweep through 1 mohm while the other hangs on
* 1 tohm; alterparam swaps the two, so both curves of a butterfly come from one cell and one
* mismatch sample. The sweep runs 0.1 V past both rails so that the stable points fall inside it.
.param fq=1m fqb=1t rd=0
Vdd vdd 0 {vdd}
Vrd rd 0 {rd*vdd}
Vw w 0 {vdd}
Vwb wb 0 0
Vwl wl 0 0
Vsw sw 0 0

* sram8t: BL BLB WL R W WB VDD VSS; read is R high with BLB at vdd
x8 vdd vdd wl rd w wb vdd 0 sram8t
Rq8 x8.Q sw {fq}
Rqb8 x8.QB sw {fqb}

* sram6t: BL BLB WL VDD VSS; read is WL high with both bitlines at vdd
x6 vdd vdd rd vdd 0 sram6t
Rq6 x6.Q sw {fq}
Rqb6 x6.QB sw {fqb}

.control
set wr_singlescale
op
let top = v(vdd) + 0.1
set top = "$&top"

* hold: both accesses off
alterparam fq = 1m
alterparam fqb = 1t
reset
dc Vsw -0.1 $top 2m
wrdata hold_q.dat v(x8.QB) v(x6.QB)
alterparam fq = 1t
alterparam fqb = 1m
reset
dc Vsw -0.1 $top 2m
wrdata hold_qb.dat v(x8.Q) v(x6.Q)

* read: R high on the 8T, WL high on the 6T
alterparam rd = 1
alterparam fq = 1m
alterparam fqb = 1t
reset
dc Vsw -0.1 $top 2m
wrdata read_q.dat v(x8.QB) v(x6.QB)
alterparam fq = 1t
alterparam fqb = 1m
reset
dc Vsw -0.1 $top 2m
wrdata read_qb.dat v(x8.Q) v(x6.Q)
.endc
.end
