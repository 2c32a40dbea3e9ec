* read: cell current into the read bitline, sram8t beside sram6t
.param rbit=1m

* supplies and row lines
Vdd vdd 0 {vdd}
Vw w 0 {vdd}
Vwb wb 0 0
Vwl8 wl8 0 0
Vr r 0 dc {vdd} pwl(0 0 100p 0 120p {vdd})
Vwl6 wl6 0 dc {vdd} pwl(0 0 100p 0 120p {vdd})

* sram8t storing 1 (QB = 0), read through N4 on BLB
Vbl8 bl8 0 {vdd}
Vblb8 blbs8 0 {vdd}
Rblb8 blbs8 blb8 {rbit}
Cblb8 blb8 0 1p
x8 bl8 blb8 wl8 r w wb vdd 0 sram8t

* sram6t storing 0 (Q = 0), read through its access on BL
Vbl6 bls6 0 {vdd}
Rbl6 bls6 bl6 {rbit}
Cbl6 bl6 0 1p
Vblb6 blb6 0 {vdd}
x6 bl6 blb6 wl6 vdd 0 sram6t

* cblb8 and cbl6 stand for a bitline left floating after precharge, in the transient only. the
* cell's own bitline capacitance (about 1 ff) adds about 0.1 % to them.
.nodeset v(x8.Q)={vdd} v(x8.QB)=0 v(x6.Q)=0 v(x6.QB)={vdd}
.ic v(blb8)={vdd} v(bl6)={vdd}

.control
set wr_singlescale
set wr_vecnames

* dc read, bitlines held through 1 mohm
op
let cblb8 = @cblb8[capacitance]
let cbl6 = @cbl6[capacitance]
wrdata read_op.dat v(vdd) vblb8#branch v(x8.Q) v(x8.QB) vbl6#branch v(x6.Q) v(x6.QB) cblb8 cbl6

* transient read, bitlines floating from vdd as the row line rises
alterparam rbit = 1t
reset
tran 1p 2n
wrdata read_tran.dat v(blb8) v(bl6) v(x8.Q) v(x8.QB) v(x6.Q) v(x6.QB)
.endc
.end
