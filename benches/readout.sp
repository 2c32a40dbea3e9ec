* readout: sram_readout deciding a read of 1 and of 0 on bitlines of eight sram8t rows, timed by sram_control
.param tr=20p start=200p high=1.5n
.param sinkoff=100p sinkat=200p sinkfor=1n sink=40u
.csparam stop={start+9.8n}
.csparam half={vdd/2}

Vdd vdd 0 {vdd}

* one read: a single rising edge of CLK with WE low, CLK high for half of a 3 ns period
Vclk clk 0 pwl(0 0 {start-tr/2} 0 {start+tr/2} {vdd} {start+high-tr/2} {vdd} {start+high+tr/2} 0)
Vwe we 0 0

* sram_control: CLK WE PCB WEN PWB PW PWL PR SAE VDD VSS
xctl clk we pcb wen pwb pw pwl pr sae vdd 0 sram_control

* row 0 selected, rows 1 to 7 in hold from their own drivers
* sram_rowdrv: SEL PWB PW PWL PR W WB WL R VDD VSS
xrow0 vdd pwb pw pwl pr w0 wb0 wl0 r0 vdd 0 sram_rowdrv
xrow1 0 pwb pw pwl pr w1 wb1 wl1 r1 vdd 0 sram_rowdrv
xrow2 0 pwb pw pwl pr w2 wb2 wl2 r2 vdd 0 sram_rowdrv
xrow3 0 pwb pw pwl pr w3 wb3 wl3 r3 vdd 0 sram_rowdrv
xrow4 0 pwb pw pwl pr w4 wb4 wl4 r4 vdd 0 sram_rowdrv
xrow5 0 pwb pw pwl pr w5 wb5 wl5 r5 vdd 0 sram_rowdrv
xrow6 0 pwb pw pwl pr w6 wb6 wl6 r6 vdd 0 sram_rowdrv
xrow7 0 pwb pw pwl pr w7 wb7 wl7 r7 vdd 0 sram_rowdrv

* column 1 reads a stored 1 and column 0 a stored 0. Rows 1 to 7 hold the opposite value, so that
* their leakage works against the read. The write drivers have D high, so that BLB leaks through
* the lower device while WEN is low.
* sram8t: BL BLB WL R W WB VDD VSS
* sram_precharge: BL BLB PCB VDD
* sram_wdriver: BL BLB D DB WEN VSS
* sram_readout: BLB SAE DOUT VDD VSS
x1r0 bl1 blb1 wl0 r0 w0 wb0 vdd 0 sram8t
x1r1 bl1 blb1 wl1 r1 w1 wb1 vdd 0 sram8t
x1r2 bl1 blb1 wl2 r2 w2 wb2 vdd 0 sram8t
x1r3 bl1 blb1 wl3 r3 w3 wb3 vdd 0 sram8t
x1r4 bl1 blb1 wl4 r4 w4 wb4 vdd 0 sram8t
x1r5 bl1 blb1 wl5 r5 w5 wb5 vdd 0 sram8t
x1r6 bl1 blb1 wl6 r6 w6 wb6 vdd 0 sram8t
x1r7 bl1 blb1 wl7 r7 w7 wb7 vdd 0 sram8t
xpc1 bl1 blb1 pcb vdd sram_precharge
xwd1 bl1 blb1 vdd 0 wen 0 sram_wdriver
xro1 blb1 sae dout1 vdd 0 sram_readout

x0r0 bl0 blb0 wl0 r0 w0 wb0 vdd 0 sram8t
x0r1 bl0 blb0 wl1 r1 w1 wb1 vdd 0 sram8t
x0r2 bl0 blb0 wl2 r2 w2 wb2 vdd 0 sram8t
x0r3 bl0 blb0 wl3 r3 w3 wb3 vdd 0 sram8t
x0r4 bl0 blb0 wl4 r4 w4 wb4 vdd 0 sram8t
x0r5 bl0 blb0 wl5 r5 w5 wb5 vdd 0 sram8t
x0r6 bl0 blb0 wl6 r6 w6 wb6 vdd 0 sram8t
x0r7 bl0 blb0 wl7 r7 w7 wb7 vdd 0 sram8t
xpc0 bl0 blb0 pcb vdd sram_precharge
xwd0 bl0 blb0 vdd 0 wen 0 sram_wdriver
xro0 blb0 sae dout0 vdd 0 sram_readout

* columns 2 to 7 load the control and row 0 as in the block. Their rows 1 to 7 are lumped at the
* figures of the extracted 2 x 2 tiles ("Bitline load per row", commit 827d973).
x2r0 bl2 blb2 wl0 r0 w0 wb0 vdd 0 sram8t
x3r0 bl3 blb3 wl0 r0 w0 wb0 vdd 0 sram8t
x4r0 bl4 blb4 wl0 r0 w0 wb0 vdd 0 sram8t
x5r0 bl5 blb5 wl0 r0 w0 wb0 vdd 0 sram8t
x6r0 bl6 blb6 wl0 r0 w0 wb0 vdd 0 sram8t
xpc2 bl2 blb2 pcb vdd sram_precharge
xpc3 bl3 blb3 pcb vdd sram_precharge
xpc4 bl4 blb4 pcb vdd sram_precharge
xpc5 bl5 blb5 pcb vdd sram_precharge
xpc6 bl6 blb6 pcb vdd sram_precharge
xpc7 bl7 blb7 pcb vdd sram_precharge
xwd2 bl2 blb2 vdd 0 wen 0 sram_wdriver
xwd3 bl3 blb3 vdd 0 wen 0 sram_wdriver
xwd4 bl4 blb4 vdd 0 wen 0 sram_wdriver
xwd5 bl5 blb5 vdd 0 wen 0 sram_wdriver
xwd6 bl6 blb6 vdd 0 wen 0 sram_wdriver
xwd7 bl7 blb7 vdd 0 wen 0 sram_wdriver
xro2 blb2 sae dout2 vdd 0 sram_readout
xro3 blb3 sae dout3 vdd 0 sram_readout
xro4 blb4 sae dout4 vdd 0 sram_readout
xro5 blb5 sae dout5 vdd 0 sram_readout
xro6 blb6 sae dout6 vdd 0 sram_readout
xro7 blb7 sae dout7 vdd 0 sram_readout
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
Cbl7 bl7 0 11.9f
Cblb7 blb7 0 8.9f

* row 0 of column 7 measures the read current: it stores 1 with its BLB held at vdd
Vref blbref 0 {vdd}
xref vdd blbref wl0 r0 w0 wb0 vdd 0 sram8t

* a copy of column 1 in hold, on its own precharge, gives BLB's capacitance from a current sink
Vpcbs pcbs 0 pwl(0 0 {sinkoff-tr/2} 0 {sinkoff+tr/2} {vdd}
+ {sinkat+sinkfor+sinkoff-tr/2} {vdd} {sinkat+sinkfor+sinkoff+tr/2} 0)
xsr0 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr1 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr2 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr3 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr4 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr5 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr6 bls blbs 0 0 vdd 0 vdd 0 sram8t
xsr7 bls blbs 0 0 vdd 0 vdd 0 sram8t
xpcs bls blbs pcbs vdd sram_precharge
xwds bls blbs vdd 0 0 0 sram_wdriver
xros blbs 0 douts vdd 0 sram_readout

* the sink fades out over the last few mV above 0 V, because a line pulled below ground would open
* the read devices of the copy's rows
Vsinkon sinkon 0 pwl(0 0 {sinkat-tr/2} 0 {sinkat+tr/2} 1 {sinkat+sinkfor-tr/2} 1 {sinkat+sinkfor+tr/2} 0)
Vsink blbs sunk 0
Bsink sunk 0 i={sink}*v(sinkon)*(1-exp(-max(v(sunk),0)/5m))

* start state: the control idle, stored values as above, and each DOUT at the opposite of the
* value that it will read, so that a latch that never opens shows as an error
.ic v(xctl.run)=0 v(xctl.runb)={vdd}
.ic v(x1r0.Q)={vdd} v(x1r0.QB)=0 v(x0r0.Q)=0 v(x0r0.QB)={vdd}
.ic v(x1r1.Q)=0 v(x1r1.QB)={vdd} v(x0r1.Q)={vdd} v(x0r1.QB)=0
.ic v(x1r2.Q)=0 v(x1r2.QB)={vdd} v(x0r2.Q)={vdd} v(x0r2.QB)=0
.ic v(x1r3.Q)=0 v(x1r3.QB)={vdd} v(x0r3.Q)={vdd} v(x0r3.QB)=0
.ic v(x1r4.Q)=0 v(x1r4.QB)={vdd} v(x0r4.Q)={vdd} v(x0r4.QB)=0
.ic v(x1r5.Q)=0 v(x1r5.QB)={vdd} v(x0r5.Q)={vdd} v(x0r5.QB)=0
.ic v(x1r6.Q)=0 v(x1r6.QB)={vdd} v(x0r6.Q)={vdd} v(x0r6.QB)=0
.ic v(x1r7.Q)=0 v(x1r7.QB)={vdd} v(x0r7.Q)={vdd} v(x0r7.QB)=0
.ic v(x2r0.Q)=0 v(x2r0.QB)={vdd} v(x3r0.Q)={vdd} v(x3r0.QB)=0 v(x4r0.Q)=0 v(x4r0.QB)={vdd}
.ic v(x5r0.Q)={vdd} v(x5r0.QB)=0 v(x6r0.Q)=0 v(x6r0.QB)={vdd} v(xref.Q)={vdd} v(xref.QB)=0
.ic v(xsr0.Q)={vdd} v(xsr0.QB)=0 v(xsr1.Q)=0 v(xsr1.QB)={vdd} v(xsr2.Q)=0 v(xsr2.QB)={vdd}
.ic v(xsr3.Q)=0 v(xsr3.QB)={vdd} v(xsr4.Q)=0 v(xsr4.QB)={vdd} v(xsr5.Q)=0 v(xsr5.QB)={vdd}
.ic v(xsr6.Q)=0 v(xsr6.QB)={vdd} v(xsr7.Q)=0 v(xsr7.QB)={vdd}
.ic v(dout1)=0 v(xro1.X)={vdd} v(dout0)={vdd} v(xro0.X)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 1p
wrdata readout.dat v(r0) v(sae) v(pcb) v(blb1) v(xro1.sn) v(dout1) v(blb0) v(xro0.sn) v(dout0)
+ v(blbs) i(vsink) i(vref)

* cross-check of the post script: ngspice's own meas of the decision and the margin
meas tran meas_decision trig v(r0) val=$&half rise=1 targ v(xro1.sn) val=$&half rise=1
meas tran meas_margin trig v(xro1.sn) val=$&half rise=1 targ v(sae) val=$&half fall=1
.endc
.end
