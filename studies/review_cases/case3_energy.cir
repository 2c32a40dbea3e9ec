* case 3, tt 27 C: energy of one write, 8T against 6T, with bitline precharge restore
* Five independent columns, one cell each, simulated together; each has its own sources.
*   a   8T write 1 (0 -> 1): R high 300 ps, BLB pulled low by the NMOS driver, feedback on
*   b   8T write 0 (1 -> 0), the array's two-phase word write: phase 1 R high 300 ps with BLB
*       floating at precharge (this column takes a 0), phase 2 W low / WB high, WL high 300 ps
*       with BL pulled low, WL low, W and WB restored
*   c   8T write 0 (1 -> 0), section-3 mode only: as b without phase 1 (R stays 0)
*   d1  6T write 0 -> 1: WL high 300 ps, BLB pulled low
*   d0  6T write 1 -> 0: WL high 300 ps, BL pulled low
* Every column: CBL and CBLB (10 fF each) stand in for the extracted array's bitline load;
* a PMOS precharge pair (W/L 1.0/0.13 um, gate pcb, from its own precharge supply pre) and an
* NMOS write driver per bitline (W/L 1.0/0.13 um, gate pulse). The precharge is on at t=0, off
* from 0.25 ns, and on again for the restore until the end, 2.5 ns.
* Stored 1 is Q=1 QB=0 in both cells. Edges 50 ps. Source Vx drives node x.
* chk1: 10 fF charged from 0 to 1.2 V through 10 kohm by a 1.2 V step (1 ps edge): C*V^2 = 14.4 fJ.
* chk2: 10 fF through 100 ohm by a 0 -> 1.2 V -> 0 pulse (50 ps edges): shows the net integral
*       of an ideal pulse source returning the charge on the falling edge.

.lib cornerMOSlv.lib mos_tt
.include ../../../netlist/sram8t.spice
.include ../../../netlist/sram6t.spice
.temp 27

* precharge PMOS pair and NMOS write drivers of one column
.subckt colper bl blb pre pcb dbl dblb
XPBL  bl  pcb  pre pre sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPBLB blb pcb  pre pre sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XDBL  bl  dbl  0   0   sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XDBLB blb dblb 0   0   sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
.ends

* ---- a: 8T write 1 (Q 0 -> 1) ----
VVDD_A  vdd_a  0 1.2
VPRE_A  pre_a  0 1.2
VPCB_A  pcb_a  0 pulse(0 1.2 0.2n 50p 50p 0.65n 10n)
VR_A    r_a    0 pulse(0 1.2 0.4n 50p 50p 0.25n 10n)
VW_A    w_a    0 1.2
VWB_A   wb_a   0 0
VWL_A   wl_a   0 0
VDBL_A  dbl_a  0 0
VDBLB_A dblb_a 0 pulse(0 1.2 0.4n 50p 50p 0.3n 10n)
CBL_A   bl_a   0 10f
CBLB_A  blb_a  0 10f
XPER_A  bl_a blb_a pre_a pcb_a dbl_a dblb_a colper
XC_A    bl_a blb_a wl_a r_a w_a wb_a vdd_a 0 sram8t

* ---- b: 8T write 0 (Q 1 -> 0), phase 1 then phase 2 ----
VVDD_B  vdd_b  0 1.2
VPRE_B  pre_b  0 1.2
VPCB_B  pcb_b  0 pulse(0 1.2 0.2n 50p 50p 1.25n 10n)
VR_B    r_b    0 pulse(0 1.2 0.4n 50p 50p 0.25n 10n)
VW_B    w_b    0 pulse(1.2 0 0.8n 50p 50p 0.55n 10n)
VWB_B   wb_b   0 pulse(0 1.2 0.8n 50p 50p 0.55n 10n)
VWL_B   wl_b   0 pulse(0 1.2 0.9n 50p 50p 0.25n 10n)
VDBL_B  dbl_b  0 pulse(0 1.2 0.9n 50p 50p 0.3n 10n)
VDBLB_B dblb_b 0 0
CBL_B   bl_b   0 10f
CBLB_B  blb_b  0 10f
XPER_B  bl_b blb_b pre_b pcb_b dbl_b dblb_b colper
XC_B    bl_b blb_b wl_b r_b w_b wb_b vdd_b 0 sram8t

* ---- c: 8T write 0 (Q 1 -> 0), section-3 mode only: b with R held at 0 ----
VVDD_C  vdd_c  0 1.2
VPRE_C  pre_c  0 1.2
VPCB_C  pcb_c  0 pulse(0 1.2 0.2n 50p 50p 1.25n 10n)
VR_C    r_c    0 0
VW_C    w_c    0 pulse(1.2 0 0.8n 50p 50p 0.55n 10n)
VWB_C   wb_c   0 pulse(0 1.2 0.8n 50p 50p 0.55n 10n)
VWL_C   wl_c   0 pulse(0 1.2 0.9n 50p 50p 0.25n 10n)
VDBL_C  dbl_c  0 pulse(0 1.2 0.9n 50p 50p 0.3n 10n)
VDBLB_C dblb_c 0 0
CBL_C   bl_c   0 10f
CBLB_C  blb_c  0 10f
XPER_C  bl_c blb_c pre_c pcb_c dbl_c dblb_c colper
XC_C    bl_c blb_c wl_c r_c w_c wb_c vdd_c 0 sram8t

* ---- d1: 6T write 1 (Q 0 -> 1) ----
VVDD_D1  vdd_d1  0 1.2
VPRE_D1  pre_d1  0 1.2
VPCB_D1  pcb_d1  0 pulse(0 1.2 0.2n 50p 50p 0.65n 10n)
VWL_D1   wl_d1   0 pulse(0 1.2 0.4n 50p 50p 0.25n 10n)
VDBL_D1  dbl_d1  0 0
VDBLB_D1 dblb_d1 0 pulse(0 1.2 0.4n 50p 50p 0.3n 10n)
CBL_D1   bl_d1   0 10f
CBLB_D1  blb_d1  0 10f
XPER_D1  bl_d1 blb_d1 pre_d1 pcb_d1 dbl_d1 dblb_d1 colper
XC_D1    bl_d1 blb_d1 wl_d1 vdd_d1 0 sram6t

* ---- d0: 6T write 0 (Q 1 -> 0) ----
VVDD_D0  vdd_d0  0 1.2
VPRE_D0  pre_d0  0 1.2
VPCB_D0  pcb_d0  0 pulse(0 1.2 0.2n 50p 50p 0.65n 10n)
VWL_D0   wl_d0   0 pulse(0 1.2 0.4n 50p 50p 0.25n 10n)
VDBL_D0  dbl_d0  0 pulse(0 1.2 0.4n 50p 50p 0.3n 10n)
VDBLB_D0 dblb_d0 0 0
CBL_D0   bl_d0   0 10f
CBLB_D0  blb_d0  0 10f
XPER_D0  bl_d0 blb_d0 pre_d0 pcb_d0 dbl_d0 dblb_d0 colper
XC_D0    bl_d0 blb_d0 wl_d0 vdd_d0 0 sram6t

* ---- energy-integral checks ----
VCHK1 chk1 0 pulse(0 1.2 0.1n 1p 1p 10n 20n)
RCHK1 chk1 c1 10k
CCHK1 c1   0  10f
VCHK2 chk2 0 pulse(0 1.2 0.1n 50p 50p 1n 20n)
RCHK2 chk2 c2 100
CCHK2 c2   0  10f

.ic v(xc_a.q)=0    v(xc_a.qb)=1.2
.ic v(xc_b.q)=1.2  v(xc_b.qb)=0
.ic v(xc_c.q)=1.2  v(xc_c.qb)=0
.ic v(xc_d1.q)=0   v(xc_d1.qb)=1.2
.ic v(xc_d0.q)=1.2 v(xc_d0.qb)=0

.control
set num_threads=1
tran 1p 2.5n 0 2p
* Energy of source Vx (node x), 0 to 2.5 ns, in fJ, two ways:
*   net: integral of v(x)*i_out, the plain source integral (an ideal pulse source takes back
*        the charge of its falling edge, so a row line costs near 0 fJ on this basis)
*   drv: 1.2 V times the charge i_out delivered while the line is driven high (rising edge or
*        high level): what a CMOS driver from a 1.2 V supply draws. For the DC 1.2 V supplies
*        both bases are the same.
foreach s vdd_a pre_a pcb_a r_a w_a wb_a wl_a dbl_a dblb_a vdd_b pre_b pcb_b r_b w_b wb_b wl_b dbl_b dblb_b vdd_c pre_c pcb_c r_c w_c wb_c wl_c dbl_c dblb_c vdd_d1 pre_d1 pcb_d1 wl_d1 dbl_d1 dblb_d1 vdd_d0 pre_d0 pcb_d0 wl_d0 dbl_d0 dblb_d0 chk1 chk2
  let io = -i(v$s)
  let hi = (v($s) gt 0.01) * (deriv(v($s)) ge 0)
  let pnet = v($s)*io
  let pdrv = 1.2*io*hi
  meas tran enet integ pnet from=0 to=2.5n
  meas tran edrv integ pdrv from=0 to=2.5n
  let e_{$s}_net = enet*1e15
  let e_{$s}_drv = edrv*1e15
  print e_{$s}_net e_{$s}_drv
end
* per write, fJ: supply, precharge supply, row lines (R W WB WL), column controls (pcb, drivers)
let e_a_row = e_r_a_drv + e_w_a_drv + e_wb_a_drv + e_wl_a_drv
let e_b_row = e_r_b_drv + e_w_b_drv + e_wb_b_drv + e_wl_b_drv
let e_c_row = e_r_c_drv + e_w_c_drv + e_wb_c_drv + e_wl_c_drv
let e_d1_row = e_wl_d1_drv
let e_d0_row = e_wl_d0_drv
let e_a_col = e_pcb_a_drv + e_dbl_a_drv + e_dblb_a_drv
let e_b_col = e_pcb_b_drv + e_dbl_b_drv + e_dblb_b_drv
let e_c_col = e_pcb_c_drv + e_dbl_c_drv + e_dblb_c_drv
let e_d1_col = e_pcb_d1_drv + e_dbl_d1_drv + e_dblb_d1_drv
let e_d0_col = e_pcb_d0_drv + e_dbl_d0_drv + e_dblb_d0_drv
let e_a_drv = e_vdd_a_drv + e_pre_a_drv + e_a_row + e_a_col
let e_b_drv = e_vdd_b_drv + e_pre_b_drv + e_b_row + e_b_col
let e_c_drv = e_vdd_c_drv + e_pre_c_drv + e_c_row + e_c_col
let e_d1_drv = e_vdd_d1_drv + e_pre_d1_drv + e_d1_row + e_d1_col
let e_d0_drv = e_vdd_d0_drv + e_pre_d0_drv + e_d0_row + e_d0_col
let e_a_net = e_vdd_a_net + e_pre_a_net + e_pcb_a_net + e_r_a_net + e_w_a_net + e_wb_a_net + e_wl_a_net + e_dbl_a_net + e_dblb_a_net
let e_b_net = e_vdd_b_net + e_pre_b_net + e_pcb_b_net + e_r_b_net + e_w_b_net + e_wb_b_net + e_wl_b_net + e_dbl_b_net + e_dblb_b_net
let e_c_net = e_vdd_c_net + e_pre_c_net + e_pcb_c_net + e_r_c_net + e_w_c_net + e_wb_c_net + e_wl_c_net + e_dbl_c_net + e_dblb_c_net
let e_d1_net = e_vdd_d1_net + e_pre_d1_net + e_pcb_d1_net + e_wl_d1_net + e_dbl_d1_net + e_dblb_d1_net
let e_d0_net = e_vdd_d0_net + e_pre_d0_net + e_pcb_d0_net + e_wl_d0_net + e_dbl_d0_net + e_dblb_d0_net
* saving of 8T against 6T, percent of the 6T figure
let save_w1_a_drv_pct = (e_d1_drv - e_a_drv)/e_d1_drv*100
let save_w0_b_drv_pct = (e_d0_drv - e_b_drv)/e_d0_drv*100
let save_w0_c_drv_pct = (e_d0_drv - e_c_drv)/e_d0_drv*100
let save_w1_a_net_pct = (e_d1_net - e_a_net)/e_d1_net*100
let save_w0_b_net_pct = (e_d0_net - e_b_net)/e_d0_net*100
let save_w0_c_net_pct = (e_d0_net - e_c_net)/e_d0_net*100
* phase 1 of b: BLB at the end of phase 1 (0.8 ns) and the cost of phase 1 (b - c)
meas tran v_blb_b_0p8ns find v(blb_b) at=0.8n
meas tran v_blb_c_0p8ns find v(blb_c) at=0.8n
meas tran v_qb_b_max_ph1 max v(xc_b.qb) from=0.4n to=0.8n
let e_phase1_b_minus_c_drv = e_b_drv - e_c_drv
* cell state at the end and bitlines after restore
meas tran q_a_end  find v(xc_a.q)  at=2.5n
meas tran q_b_end  find v(xc_b.q)  at=2.5n
meas tran q_c_end  find v(xc_c.q)  at=2.5n
meas tran q_d1_end find v(xc_d1.q) at=2.5n
meas tran q_d0_end find v(xc_d0.q) at=2.5n
* write time: Q crosses 0.6 V, in ps after the 50 % point of the R or WL rising edge
meas tran tq_a  when v(xc_a.q)=0.6  rise=1
meas tran tq_b  when v(xc_b.q)=0.6  fall=1
meas tran tq_c  when v(xc_c.q)=0.6  fall=1
meas tran tq_d1 when v(xc_d1.q)=0.6 rise=1
meas tran tq_d0 when v(xc_d0.q)=0.6 fall=1
let t_write_a_ps  = (tq_a  - 0.425e-9)*1e12
let t_write_b_ps  = (tq_b  - 0.925e-9)*1e12
let t_write_c_ps  = (tq_c  - 0.925e-9)*1e12
let t_write_d1_ps = (tq_d1 - 0.425e-9)*1e12
let t_write_d0_ps = (tq_d0 - 0.425e-9)*1e12
let e_chk1_expect = 10e-15*1.2*1.2*1e15
echo "run = case3_energy"
print e_chk1_net e_chk1_drv e_chk1_expect e_chk2_net e_chk2_drv
print e_vdd_a_drv e_pre_a_drv e_a_row e_a_col e_a_drv e_a_net
print e_vdd_b_drv e_pre_b_drv e_b_row e_b_col e_b_drv e_b_net
print e_vdd_c_drv e_pre_c_drv e_c_row e_c_col e_c_drv e_c_net
print e_vdd_d1_drv e_pre_d1_drv e_d1_row e_d1_col e_d1_drv e_d1_net
print e_vdd_d0_drv e_pre_d0_drv e_d0_row e_d0_col e_d0_drv e_d0_net
print save_w1_a_drv_pct save_w0_b_drv_pct save_w0_c_drv_pct
print save_w1_a_net_pct save_w0_b_net_pct save_w0_c_net_pct
print v_blb_b_0p8ns v_blb_c_0p8ns v_qb_b_max_ph1 e_phase1_b_minus_c_drv
print q_a_end q_b_end q_c_end q_d1_end q_d0_end
print t_write_a_ps t_write_b_ps t_write_c_ps t_write_d1_ps t_write_d0_ps
.endc
.end
