* ncurve: N-curves of sram8t and sram6t at both storage nodes, and of sram8t with its feedback cut
* Every instance has one storage node forced from the shared sweep through 1 mohm and a 0 V sense
* source, while the other storage node is free. The current into the forced node, swept from 0 to
* vdd, is the N-curve. Each instance holds its own access open and both of its bitlines at vdd.
Vdd vdd 0 {vdd}
Vsw sw 0 0

* sram8t in read (W = vdd, WB = 0): BL BLB WL R W WB VDD VSS
* QB forced with R open, Q forced with WL open
x8qb vdd vdd 0 vdd vdd 0 vdd 0 sram8t
Vs8qb sw n8qb 0
Rn8qb x8qb.QB n8qb 1m
x8q vdd vdd vdd 0 vdd 0 vdd 0 sram8t
Vs8q sw n8q 0
Rn8q x8q.Q n8q 1m

* sram8t with the feedback cut (W = 0, WB = vdd)
x8cqb vdd vdd 0 vdd 0 vdd vdd 0 sram8t
Vs8cqb sw n8cqb 0
Rn8cqb x8cqb.QB n8cqb 1m
x8cq vdd vdd vdd 0 0 vdd vdd 0 sram8t
Vs8cq sw n8cq 0
Rn8cq x8cq.Q n8cq 1m

* sram6t with WL open: BL BLB WL VDD VSS
x6qb vdd vdd vdd vdd 0 sram6t
Vs6qb sw n6qb 0
Rn6qb x6qb.QB n6qb 1m
x6q vdd vdd vdd vdd 0 sram6t
Vs6q sw n6q 0
Rn6q x6q.Q n6q 1m

.control
set wr_singlescale
op
let top = v(vdd)
set top = "$&top"

* ngspice counts a source's current from its plus node through it, here from sw into the cell
dc Vsw 0 $top 1m
wrdata ncurve8_qb.dat i(Vs8qb)
wrdata ncurve8_q.dat i(Vs8q)
wrdata ncurve8cut_qb.dat i(Vs8cqb)
wrdata ncurve8cut_q.dat i(Vs8cq)
wrdata ncurve6_qb.dat i(Vs6qb)
wrdata ncurve6_q.dat i(Vs6q)
.endc
.end
