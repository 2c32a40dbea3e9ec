* write: one-pulse word write of sram8t, 0 and then 1, beside the one-pulse write of sram6t
.param tr=20p start=300p period=1.5n
.param pre=20p drive=0 lead=20p restore=250p wlag=100p wedge=100p access=450p pcon=20p
.param pulse={lead+access-drive} wbcut=1
.param second={start+period}
.csparam stop={second+period-start}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}

* 8T row lines, ideal sources standing in for the block's row driver
* WB returns first and W wlag later on a slow edge: W rising together with WB on a 20 ps edge
* kicked QB of a written 1 back through its 90 % level at six of the seven corners, through N5's
* overlap and the charge left on node b while Q was still low
Vw w 0 pulse({vdd} 0 {start-tr/2} {tr} {wedge} {lead+restore+wlag-tr/2-wedge/2} {period})
Vwb wb 0 pulse(0 {wbcut*vdd} {start-tr/2} {tr} {tr} {lead+restore-tr} {period})
Vwl wl 0 pulse(0 {vdd} {start+lead-tr/2} {tr} {tr} {access-tr} {period})
Vr r 0 pulse(0 {vdd} {start+lead-tr/2} {tr} {tr} {access-tr} {period})

* 8T column: precharge (gate high is off) and write drivers, gates from ideal sources for the column logic
Vpc8 pc8 0 pulse(0 {vdd} {start-pre-tr/2} {tr} {tr} {pre+lead+access+pcon-tr} {period})
* drivers turn on with the cut, so the bitline falls during the lead; pulse shortens their drive,
* and wbcut at 0 leaves P3 on through the write
Vd08 d08 0 pulse(0 {vdd} {start+drive-tr/2} {tr} {tr} {pulse-tr} {3*period})
Vd18 d18 0 pulse(0 {vdd} {second+drive-tr/2} {tr} {tr} {pulse-tr} {3*period})
Xpbl8 bl8 pc8 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xpblb8 blb8 pc8 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xdbl8 bl8 d08 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
Xdblb8 blb8 d18 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1

* the other seven rows of an 8-row column, from the extracted 2 x 2 tiles ("Bitline load per row",
* commit 827d973); the cell under test is the eighth row
Cbl8 bl8 0 10.4f
Cblb8 blb8 0 7.8f

* sram8t: BL BLB WL R W WB VDD VSS
x8 bl8 blb8 wl r w wb vdd 0 sram8t

* 6T column on its own sources: WL with the 8T's accesses, precharge and drivers as the 8T's
Vwl6 wl6 0 pulse(0 {vdd} {start+lead-tr/2} {tr} {tr} {access-tr} {period})
Vpc6 pc6 0 pulse(0 {vdd} {start-pre-tr/2} {tr} {tr} {pre+lead+access+pcon-tr} {period})
Vd06 d06 0 pulse(0 {vdd} {start+drive-tr/2} {tr} {tr} {pulse-tr} {3*period})
Vd16 d16 0 pulse(0 {vdd} {second+drive-tr/2} {tr} {tr} {pulse-tr} {3*period})
Xpbl6 bl6 pc6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xpblb6 blb6 pc6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
Xdbl6 bl6 d06 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
Xdblb6 blb6 d16 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
* its other seven rows, from the same study
Cbl6 bl6 0 8.9f
Cblb6 blb6 0 7.7f

* sram6t: BL BLB WL VDD VSS
x6 bl6 blb6 wl6 vdd 0 sram6t

* start state: both cells store 1, by .ic without uic
.ic v(x8.Q)={vdd} v(x8.QB)=0 v(x6.Q)={vdd} v(x6.QB)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 2 ps step cap throughout
tran 0.5p $&stop 0 2p
wrdata write.dat v(w) v(wl) v(pc8) v(bl8) v(blb8) v(x8.Q) v(x8.QB) v(wl6) v(pc6) v(bl6) v(blb6) v(x6.Q) v(x6.QB)

* cross-check of the post script: ngspice's own meas of the four delays
* QB's levels are read 100 ps ahead of each trigger, because the falling W couples into QB.
meas tran first when v(w)=$&half fall=1
meas tran second when v(w)=$&half fall=2
meas tran first6t when v(wl6)=$&half rise=1
meas tran second6t when v(wl6)=$&half rise=2
let before0 = first - 100e-12
let before1 = second - 100e-12
let final = length(time) - 1
let qb8 = v(x8.QB)
let qb6 = v(x6.QB)
meas tran qb8start find v(x8.QB) at=$&before0
meas tran qb8mid find v(x8.QB) at=$&before1
meas tran qb6start find v(x6.QB) at=$&before0
meas tran qb6mid find v(x6.QB) at=$&before1
let level0 = qb8start + 0.9 * (qb8mid - qb8start)
let level1 = qb8mid + 0.9 * (qb8[final] - qb8mid)
let level6t0 = qb6start + 0.9 * (qb6mid - qb6start)
let level6t1 = qb6mid + 0.9 * (qb6[final] - qb6mid)

* the edge is QB's last crossing of its level inside the write's window, so that a kick through
* the level which sags back is not taken; QB is held at its value at the window's end beyond it
let inside0 = time le before1
let qb8first = qb8 * inside0 + qb8mid * (1 - inside0)
let qb6first = qb6 * inside0 + qb6mid * (1 - inside0)
meas tran meas_delay0 trig v(w) val=$&half fall=1 targ qb8first val=$&level0 td=$&first rise=last
meas tran meas_delay1 trig v(w) val=$&half fall=2 targ v(x8.QB) val=$&level1 td=$&second fall=last
meas tran meas_delay6t0 trig v(wl6) val=$&half rise=1 targ qb6first val=$&level6t0 td=$&first6t rise=last
meas tran meas_delay6t1 trig v(wl6) val=$&half rise=2 targ v(x6.QB) val=$&level6t1 td=$&second6t fall=last
.endc
.end
