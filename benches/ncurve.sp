* ncurve: N-curves of sram8t and sram6t in read
* Each cell's read node is forced from its own source through 1 mohm while the other storage node is
* free. The current that the source drives into the node, swept from 0 to vdd, is the N-curve.
Vdd vdd 0 {vdd}
Vr r 0 {vdd}
Vw w 0 {vdd}
Vwb wb 0 0
Vwl wl 0 0

* sram8t: BL BLB WL R W WB VDD VSS; R high with both bitlines at vdd, forced on QB (the read node)
x8 vdd vdd wl r w wb vdd 0 sram8t
Vn8 n8 0 0
Rn8 x8.QB n8 1m

* sram6t: BL BLB WL VDD VSS; WL high with both bitlines at vdd, forced on QB (stores 0, Q stores 1)
x6 vdd vdd r vdd 0 sram6t
Vn6 n6 0 0
Rn6 x6.QB n6 1m

.control
set wr_singlescale
op
let top = v(vdd)
set top = "$&top"

* current into the forced node: ngspice counts a source's current from its plus node through it
dc Vn8 0 $top 1m
let into8 = -i(Vn8)
wrdata ncurve8.dat into8
dc Vn6 0 $top 1m
let into6 = -i(Vn6)
wrdata ncurve6.dat into6
.endc
.end
