* case 2, tt 27 C: BLB left floating 500 ns during a read; stored 1 held 500 ns in write phase 2
* One corner per deck: the corner is a .lib section; case2_ff125.cir is the same deck at ff 125 C.
* CBLB (10 fF) stands in for the extracted array's BLB load. Cells: build/netlist/sram8t.spice.
* sram8t ports: BL BLB WL R W WB VDD VSS. Stored 1 is Q=1 QB=0; stored 0 is Q=0 QB=1.

.lib cornerMOSlv.lib mos_tt
.include ../../../netlist/sram8t.spice
.temp 27

* supplies and static row lines
VDD   vdd  0 1.2
VWH   wh   0 1.2

* (A) N4 off-leakage: one cell in hold storing QB=0, BLB held at 1.2 V by VBLBL.
*     XL1 stores QB=1 (N4 has no drain-source voltage): its VBLBL1 current is the BLB-side
*     junction and gate leakage alone; the difference is the N4 channel leakage.
VBLL   bll   0 1.2
VBLBL  blbl  0 1.2
VBLBL1 blbl1 0 1.2
XL    bll blbl  0 0 wh 0 vdd 0 sram8t
XL1   bll blbl1 0 0 wh 0 vdd 0 sram8t

* (B) read column: selected cell XS (R=1, stores QB=1) and 7 unselected cells (R=0, store QB=0)
*     on one BLB; BLB precharged to 1.2 V by .ic, then floating from t=0
VBLR  blr  0 1.2
VRSEL rsel 0 1.2
CBLB  blb  0 10f
XS    blr blb 0 rsel wh 0 vdd 0 sram8t
XU1   blr blb 0 0    wh 0 vdd 0 sram8t
XU2   blr blb 0 0    wh 0 vdd 0 sram8t
XU3   blr blb 0 0    wh 0 vdd 0 sram8t
XU4   blr blb 0 0    wh 0 vdd 0 sram8t
XU5   blr blb 0 0    wh 0 vdd 0 sram8t
XU6   blr blb 0 0    wh 0 vdd 0 sram8t
XU7   blr blb 0 0    wh 0 vdd 0 sram8t

* (C) write phase 2 on cells storing 1: W falls and WB rises at 0.5 ns; Q is read at 500.5 ns,
*     500 ns later; WL falls at 500.6 ns; W and WB are restored at 501.0 ns.
*     XP0: WL=0, BL high (the case asked). XP1: WL high for the whole phase, BL high (a cell of
*     the selected row in a column taking a 1). Both with BLB held high: the worst case for QB=0.
*     XP2, XP3: as XP0, XP1 with BLB held low (a column taking a 1 keeps BLB low from phase 1).
VWP   wp   0 pulse(1.2 0 0.5n 100p 100p 500.4n 2u)
VWBP  wbp  0 pulse(0 1.2 0.5n 100p 100p 500.4n 2u)
VWLP  wlp  0 pulse(0 1.2 0.7n 100p 100p 499.8n 2u)
VBLP  blp  0 1.2
VBLBP blbp 0 1.2
VBLBQ blbq 0 0
XP0   blp blbp 0   0 wp wbp vdd 0 sram8t
XP1   blp blbp wlp 0 wp wbp vdd 0 sram8t
XP2   blp blbq 0   0 wp wbp vdd 0 sram8t
XP3   blp blbq wlp 0 wp wbp vdd 0 sram8t

.ic v(xl.q)=1.2  v(xl.qb)=0     v(xl1.q)=0   v(xl1.qb)=1.2
.ic v(blb)=1.2   v(xs.q)=0     v(xs.qb)=1.2
.ic v(xu1.q)=1.2 v(xu1.qb)=0   v(xu2.q)=1.2 v(xu2.qb)=0 v(xu3.q)=1.2 v(xu3.qb)=0
.ic v(xu4.q)=1.2 v(xu4.qb)=0   v(xu5.q)=1.2 v(xu5.qb)=0 v(xu6.q)=1.2 v(xu6.qb)=0
.ic v(xu7.q)=1.2 v(xu7.qb)=0
.ic v(xp0.q)=1.2 v(xp0.qb)=0   v(xp1.q)=1.2 v(xp1.qb)=0
.ic v(xp2.q)=1.2 v(xp2.qb)=0   v(xp3.q)=1.2 v(xp3.qb)=0

.control
set num_threads=1
tran 0.1n 520n 0 0.5n
* (A) leakage current into BLB from VBLBL, in pA, and the droop of 10 fF from 7 such cells
let i_blbl = -i(vblbl)
let i_blbl1 = -i(vblbl1)
meas tran i_n4_leak avg i_blbl from=100n to=500n
meas tran i_blb_junc avg i_blbl1 from=100n to=500n
let i_n4_leak_pa = i_n4_leak*1e12
let i_blb_junc_pa = i_blb_junc*1e12
let droop_7cells_500ns_calc_mv = 7*i_n4_leak*500e-9/10e-15*1e3
* (B) floating BLB of the read column
meas tran v_blb_500ns find v(blb) at=500n
let droop_blb_500ns_sim_mv = (1.2 - v_blb_500ns)*1e3
meas tran v_xs_qb_500ns find v(xs.qb) at=500n
* time for BLB to lose 100 mV, in ns; -1 when it does not within the run
let t_blb_100mv_ns = -1
if vecmin(v(blb)) lt 1.1
  meas tran t_blb when v(blb)=1.1 fall=1
  let t_blb_100mv_ns = t_blb*1e9
end
* (C) write phase 2 retention. t_flip: Q falls through 0.6 V, in ns from the phase start
*     (0.5 ns); t_flip = -1 when Q never crosses.
foreach c xp0 xp1 xp2 xp3
  meas tran v_{$c}_q_500ns  find v({$c}.q)  at=500.5n
  meas tran v_{$c}_qb_500ns find v({$c}.qb) at=500.5n
  meas tran v_{$c}_q_end    find v({$c}.q)  at=520n
  let t_{$c}_flip_ns = -1
  let qc = v({$c}.q)
  if vecmin(qc) lt 0.6
    meas tran t_flip when v({$c}.q)=0.6 fall=1
    let t_{$c}_flip_ns = (t_flip - 0.5e-9)*1e9
  end
end
echo "run = case2_tt27"
print i_n4_leak_pa i_blb_junc_pa droop_7cells_500ns_calc_mv
print v_blb_500ns droop_blb_500ns_sim_mv t_blb_100mv_ns v_xs_qb_500ns
print v_xp0_q_500ns v_xp0_qb_500ns v_xp0_q_end t_xp0_flip_ns
print v_xp1_q_500ns v_xp1_qb_500ns v_xp1_q_end t_xp1_flip_ns
print v_xp2_q_500ns v_xp2_qb_500ns v_xp2_q_end t_xp2_flip_ns
print v_xp3_q_500ns v_xp3_qb_500ns v_xp3_q_end t_xp3_flip_ns
.endc
.end
