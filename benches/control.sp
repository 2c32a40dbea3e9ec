* control: one write and one read cycle of sram_control, loaded as in the 8x8 block
.param tr=20p start=200p period=7n setup=200p
.param second={start+period}
.csparam stop={start+2*period-tr}
.csparam half={vdd/2} low={0.1*vdd} high={0.9*vdd}

Vdd vdd 0 {vdd}

* clock and write enable; WE settles setup ahead of the edge that starts its cycle
Vclk clk 0 pulse(0 {vdd} {start-tr/2} {tr} {tr} {period/2-tr} {period})
Vwe we 0 pwl(0 {vdd} {second-setup-tr/2} {vdd} {second-setup+tr/2} 0)

* sram_control: CLK WE PCB WEN PWB PW PWL PR SAE VDD VSS
xctl clk we pcb wen pwb pw pwl pr sae vdd 0 sram_control

* row drivers: row 0 selected, and rows 1 to 7 in hold with no cells on their lines
* sram_rowdrv: SEL PWB PW PWL PR W WB WL R VDD VSS
xrow0 vdd pwb pw pwl pr w0 wb0 wl0 r0 vdd 0 sram_rowdrv
xrow1 0 pwb pw pwl pr w1 wb1 wl1 r1 vdd 0 sram_rowdrv
xrow2 0 pwb pw pwl pr w2 wb2 wl2 r2 vdd 0 sram_rowdrv
xrow3 0 pwb pw pwl pr w3 wb3 wl3 r3 vdd 0 sram_rowdrv
xrow4 0 pwb pw pwl pr w4 wb4 wl4 r4 vdd 0 sram_rowdrv
xrow5 0 pwb pw pwl pr w5 wb5 wl5 r5 vdd 0 sram_rowdrv
xrow6 0 pwb pw pwl pr w6 wb6 wl6 r6 vdd 0 sram_rowdrv
xrow7 0 pwb pw pwl pr w7 wb7 wl7 r7 vdd 0 sram_rowdrv

* row 0: even columns write 0 and odd columns write 1
* sram8t: BL BLB WL R W WB VDD VSS
xc0 bl0 blb0 wl0 r0 w0 wb0 vdd 0 sram8t
xc1 bl1 blb1 wl0 r0 w0 wb0 vdd 0 sram8t
xc2 bl2 blb2 wl0 r0 w0 wb0 vdd 0 sram8t
xc3 bl3 blb3 wl0 r0 w0 wb0 vdd 0 sram8t
xc4 bl4 blb4 wl0 r0 w0 wb0 vdd 0 sram8t
xc5 bl5 blb5 wl0 r0 w0 wb0 vdd 0 sram8t
xc6 bl6 blb6 wl0 r0 w0 wb0 vdd 0 sram8t
xc7 bl7 blb7 wl0 r0 w0 wb0 vdd 0 sram8t

* columns: precharge, write driver (D and DB tied for the column's value) and read output
* sram_precharge: BL BLB PCB VDD
* sram_wdriver: BL BLB D DB WEN VSS
* sram_readout: BLB SAE DOUT VDD VSS
xpre0 bl0 blb0 pcb vdd sram_precharge
xpre1 bl1 blb1 pcb vdd sram_precharge
xpre2 bl2 blb2 pcb vdd sram_precharge
xpre3 bl3 blb3 pcb vdd sram_precharge
xpre4 bl4 blb4 pcb vdd sram_precharge
xpre5 bl5 blb5 pcb vdd sram_precharge
xpre6 bl6 blb6 pcb vdd sram_precharge
xpre7 bl7 blb7 pcb vdd sram_precharge
xdrv0 bl0 blb0 0 vdd wen 0 sram_wdriver
xdrv1 bl1 blb1 vdd 0 wen 0 sram_wdriver
xdrv2 bl2 blb2 0 vdd wen 0 sram_wdriver
xdrv3 bl3 blb3 vdd 0 wen 0 sram_wdriver
xdrv4 bl4 blb4 0 vdd wen 0 sram_wdriver
xdrv5 bl5 blb5 vdd 0 wen 0 sram_wdriver
xdrv6 bl6 blb6 0 vdd wen 0 sram_wdriver
xdrv7 bl7 blb7 vdd 0 wen 0 sram_wdriver
xout0 blb0 sae dout0 vdd 0 sram_readout
xout1 blb1 sae dout1 vdd 0 sram_readout
xout2 blb2 sae dout2 vdd 0 sram_readout
xout3 blb3 sae dout3 vdd 0 sram_readout
xout4 blb4 sae dout4 vdd 0 sram_readout
xout5 blb5 sae dout5 vdd 0 sram_readout
xout6 blb6 sae dout6 vdd 0 sram_readout
xout7 blb7 sae dout7 vdd 0 sram_readout

* rows 1 to 7 of each column, from the extracted 2 x 2 tiles ("Bitline load per row", commit 827d973)
Cbl0 bl0 0 10.4f
Cblb0 blb0 0 7.8f
Cbl1 bl1 0 10.4f
Cblb1 blb1 0 7.8f
Cbl2 bl2 0 10.4f
Cblb2 blb2 0 7.8f
Cbl3 bl3 0 10.4f
Cblb3 blb3 0 7.8f
Cbl4 bl4 0 10.4f
Cblb4 blb4 0 7.8f
Cbl5 bl5 0 10.4f
Cblb5 blb5 0 7.8f
Cbl6 bl6 0 10.4f
Cblb6 blb6 0 7.8f
Cbl7 bl7 0 10.4f
Cblb7 blb7 0 7.8f

* start state: the control idle, and every cell of row 0 holding the opposite of what it is written
.ic v(xctl.run)=0 v(xctl.runb)={vdd}
.ic v(xc0.Q)={vdd} v(xc0.QB)=0 v(xc1.Q)=0 v(xc1.QB)={vdd} v(xc2.Q)={vdd} v(xc2.QB)=0
.ic v(xc3.Q)=0 v(xc3.QB)={vdd} v(xc4.Q)={vdd} v(xc4.QB)=0 v(xc5.Q)=0 v(xc5.QB)={vdd}
.ic v(xc6.Q)={vdd} v(xc6.QB)=0 v(xc7.Q)=0 v(xc7.QB)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p $&stop 0 2p
wrdata control.dat v(clk) v(we) v(pcb) v(wen) v(sae)
+ v(w0) v(wb0) v(wl0) v(r0) v(w1) v(wb1) v(wl1) v(r1) v(w2) v(wb2) v(wl2) v(r2) v(w3) v(wb3) v(wl3) v(r3)
+ v(w4) v(wb4) v(wl4) v(r4) v(w5) v(wb5) v(wl5) v(r5) v(w6) v(wb6) v(wl6) v(r6) v(w7) v(wb7) v(wl7) v(r7)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6)
+ v(bl7) v(blb7)

* cross-check of the post script: ngspice's own meas of pre, restore, sense, W's rising edge and
* BL0 back at 90 % in the write cycle
meas tran meas_pre trig v(pcb) val=$&half rise=1 targ v(w0) val=$&half fall=1
meas tran wlopen when v(wl0)=$&half rise=1
meas tran ropen when v(r0)=$&half rise=1
meas tran wbback when v(wb0)=$&half fall=1
let meas_restore = wbback - (wlopen + ropen + abs(wlopen - ropen)) / 2
print meas_restore
meas tran meas_sense trig v(r0) val=$&half rise=2 targ v(sae) val=$&half fall=1
* W's last crossings, because R's rise kicks the cut W back above 10 % at ff, 125 C
meas tran meas_wedge trig v(w0) val=$&low rise=last targ v(w0) val=$&high rise=last
meas tran meas_back trig v(clk) val=$&half rise=1 targ v(bl0) val=$&high rise=1
.endc
.end
