* readout: sram_readout deciding a read of 1 and of 0 on bitlines of eight sram8t rows
.param tr=20p t0=300p sense=200p rlag=100p pcon=20p lead=50p
.param sinkat=1000p sinkfor=500p sink=30u
.csparam stop={sinkat+sinkfor+400p}

Vdd vdd 0 {vdd}
Voff off 0 0

* row 0 reads: R rises at t0, SAE from t0 + 50 ps to t0 + sense, R falls rlag later
Vr r0 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {sense+rlag-tr} 10n)
Vsae sae 0 pulse(0 {vdd} {t0+50p-tr/2} {tr} {tr} {sense-50p-tr} 10n)

* precharge off lead ahead of R and back on pcon after R falls; off again for the sink
Vpcb pcb 0 pwl(0 0 {t0-lead-tr/2} 0 {t0-lead+tr/2} {vdd}
+ {t0+sense+rlag+pcon-tr/2} {vdd} {t0+sense+rlag+pcon+tr/2} 0
+ {sinkat-lead-tr/2} 0 {sinkat-lead+tr/2} {vdd}
+ {sinkat+sinkfor+lead-tr/2} {vdd} {sinkat+sinkfor+lead+tr/2} 0)

* column 1 reads a stored 1, column 0 a stored 0; rows 1 to 7 hold alternate values. The write
* drivers are off with D high, so that each BLB leaks through its driver's lower device.
* sram8t: BL BLB WL R W WB VDD VSS
x1r0 bl1 blb1 off r0 vdd off vdd 0 sram8t
x1r1 bl1 blb1 off off vdd off vdd 0 sram8t
x1r2 bl1 blb1 off off vdd off vdd 0 sram8t
x1r3 bl1 blb1 off off vdd off vdd 0 sram8t
x1r4 bl1 blb1 off off vdd off vdd 0 sram8t
x1r5 bl1 blb1 off off vdd off vdd 0 sram8t
x1r6 bl1 blb1 off off vdd off vdd 0 sram8t
x1r7 bl1 blb1 off off vdd off vdd 0 sram8t
xpc1 bl1 blb1 pcb vdd sram_precharge
xwd1 bl1 blb1 vdd off off 0 sram_wdriver
xro1 blb1 sae dout1 vdd 0 sram_readout

x0r0 bl0 blb0 off r0 vdd off vdd 0 sram8t
x0r1 bl0 blb0 off off vdd off vdd 0 sram8t
x0r2 bl0 blb0 off off vdd off vdd 0 sram8t
x0r3 bl0 blb0 off off vdd off vdd 0 sram8t
x0r4 bl0 blb0 off off vdd off vdd 0 sram8t
x0r5 bl0 blb0 off off vdd off vdd 0 sram8t
x0r6 bl0 blb0 off off vdd off vdd 0 sram8t
x0r7 bl0 blb0 off off vdd off vdd 0 sram8t
xpc0 bl0 blb0 pcb vdd sram_precharge
xwd0 bl0 blb0 vdd off off 0 sram_wdriver
xro0 blb0 sae dout0 vdd 0 sram_readout

* current sink on column 1's floating BLB after the read, for the bitline's capacitance
Vsink blb1 sunk 0
Isink sunk 0 pwl(0 0 {sinkat-tr/2} 0 {sinkat+tr/2} {sink} {sinkat+sinkfor-tr/2} {sink} {sinkat+sinkfor+tr/2} 0)

* a ninth cell on R of row 0 storing 1, its BLB held at vdd: the read current at this corner
Vref blbref 0 {vdd}
xref vdd blbref off r0 vdd off vdd 0 sram8t

* stored values, and each latch started at the opposite of the value it will read
.ic v(x1r0.Q)={vdd} v(x1r0.QB)=0 v(x0r0.Q)=0 v(x0r0.QB)={vdd}
.ic v(x1r1.Q)=0 v(x1r1.QB)={vdd} v(x0r1.Q)={vdd} v(x0r1.QB)=0
.ic v(x1r2.Q)={vdd} v(x1r2.QB)=0 v(x0r2.Q)=0 v(x0r2.QB)={vdd}
.ic v(x1r3.Q)=0 v(x1r3.QB)={vdd} v(x0r3.Q)={vdd} v(x0r3.QB)=0
.ic v(x1r4.Q)={vdd} v(x1r4.QB)=0 v(x0r4.Q)=0 v(x0r4.QB)={vdd}
.ic v(x1r5.Q)=0 v(x1r5.QB)={vdd} v(x0r5.Q)={vdd} v(x0r5.QB)=0
.ic v(x1r6.Q)={vdd} v(x1r6.QB)=0 v(x0r6.Q)=0 v(x0r6.QB)={vdd}
.ic v(x1r7.Q)=0 v(x1r7.QB)={vdd} v(x0r7.Q)={vdd} v(x0r7.QB)=0
.ic v(xref.Q)={vdd} v(xref.QB)=0
.ic v(dout1)=0 v(xro1.X)={vdd} v(dout0)={vdd} v(xro0.X)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 1p
wrdata readout.dat v(r0) v(sae) v(pcb) v(blb1) v(xro1.SN) v(dout1) v(blb0) v(xro0.SN) v(dout0) i(vsink) i(vref)
.endc
.end
