* precharge: sram_precharge restoring a column of eight rows after a write 0 and a write 1
.param tr=20p start=200p period=2n drive=500p gap=150p quiet=250p
.param sink=30u sinkfor=1.1n settle=300p
.param second={start+period}
.param third={start+2*period}
.param fourth={start+3*period}
.csparam stop={start+4*period}
.csparam half={vdd/2} high={0.9*vdd}

Vdd vdd 0 {vdd}

* PCB and WEN from copies of the control's output paths (NP and OP, NE and OE), each NAND with its
* other inputs high and the input that ends the window switching. PCB's input falls quiet after
* WEN's, so that the driver is off and its kick on the bitlines has settled before PCB moves.
Vpcin pcin 0 pwl(0 0 {start-tr/2} 0 {start+tr/2} {vdd}
+ {start+gap+drive+quiet-tr/2} {vdd} {start+gap+drive+quiet+tr/2} 0
+ {second-tr/2} 0 {second+tr/2} {vdd} {second+gap+drive+quiet-tr/2} {vdd} {second+gap+drive+quiet+tr/2} 0
+ {third-tr/2} 0 {third+tr/2} {vdd} {third+settle+sinkfor+quiet-tr/2} {vdd} {third+settle+sinkfor+quiet+tr/2} 0
+ {fourth-tr/2} 0 {fourth+tr/2} {vdd} {fourth+settle+sinkfor+quiet-tr/2} {vdd} {fourth+settle+sinkfor+quiet+tr/2} 0)
Vwenin wenin 0 pwl(0 0 {start+gap-tr/2} 0 {start+gap+tr/2} {vdd}
+ {start+gap+drive-tr/2} {vdd} {start+gap+drive+tr/2} 0
+ {second+gap-tr/2} 0 {second+gap+tr/2} {vdd} {second+gap+drive-tr/2} {vdd} {second+gap+drive+tr/2} 0)
Xnpn0 pcn vdd np0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Xnpn1 np0 pcin 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Xnpp0 pcn vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xnpp1 pcn pcin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xopn pcb pcn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xopp0 pcb pcn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xopp1 pcb pcn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xnen0 wenn vdd ne0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
Xnen1 ne0 vdd ne1 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
Xnen2 ne1 wenin 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1
Xnep0 wenn vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xnep1 wenn vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xnep2 wenn wenin vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xoen0 wen wenn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xoen1 wen wenn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xoep0 wen wenn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xoep1 wen wenn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xoep2 wen wenn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* data: BL low in the first write and BLB low in the second
Vdb db 0 pwl(0 {vdd} {second-tr/2} {vdd} {second+tr/2} 0)
Vd d 0 pwl(0 0 {second-tr/2} 0 {second+tr/2} {vdd})

* sram_precharge: BL BLB PCB VDD
* the charge that it delivers into each bitline is read from the sources at its pins
xpre pinbl pinblb pcb vdd sram_precharge
Vpinbl pinbl bl 0
Vpinblb pinblb blb 0
* sram_wdriver: BL BLB D DB WEN VSS
xdrv bl blb d db wen 0 sram_wdriver
* sram_readout: BLB SAE DOUT VDD VSS
xout blb 0 dout vdd 0 sram_readout

* eight rows in hold
* sram8t: BL BLB WL R W WB VDD VSS
xr0 bl blb 0 0 vdd 0 vdd 0 sram8t
xr1 bl blb 0 0 vdd 0 vdd 0 sram8t
xr2 bl blb 0 0 vdd 0 vdd 0 sram8t
xr3 bl blb 0 0 vdd 0 vdd 0 sram8t
xr4 bl blb 0 0 vdd 0 vdd 0 sram8t
xr5 bl blb 0 0 vdd 0 vdd 0 sram8t
xr6 bl blb 0 0 vdd 0 vdd 0 sram8t
xr7 bl blb 0 0 vdd 0 vdd 0 sram8t

* seven more columns load PCB and WEN as in the block, each bitline on eight rows at the per-row
* figures of the extracted 2 x 2 tiles ("Bitline load per row", commit 827d973)
xpre1 bl1 blb1 pcb vdd sram_precharge
xpre2 bl2 blb2 pcb vdd sram_precharge
xpre3 bl3 blb3 pcb vdd sram_precharge
xpre4 bl4 blb4 pcb vdd sram_precharge
xpre5 bl5 blb5 pcb vdd sram_precharge
xpre6 bl6 blb6 pcb vdd sram_precharge
xpre7 bl7 blb7 pcb vdd sram_precharge
xdrv1 bl1 blb1 db d wen 0 sram_wdriver
xdrv2 bl2 blb2 d db wen 0 sram_wdriver
xdrv3 bl3 blb3 db d wen 0 sram_wdriver
xdrv4 bl4 blb4 d db wen 0 sram_wdriver
xdrv5 bl5 blb5 db d wen 0 sram_wdriver
xdrv6 bl6 blb6 d db wen 0 sram_wdriver
xdrv7 bl7 blb7 db d wen 0 sram_wdriver
Cbl1 bl1 0 11.9f
Cblb1 blb1 0 8.9f
Cbl2 bl2 0 11.9f
Cblb2 blb2 0 8.9f
Cbl3 bl3 0 11.9f
Cblb3 blb3 0 8.9f
Cbl4 bl4 0 11.9f
Cblb4 blb4 0 8.9f
Cbl5 bl5 0 11.9f
Cblb5 blb5 0 8.9f
Cbl6 bl6 0 11.9f
Cblb6 blb6 0 8.9f
Cbl7 bl7 0 11.9f
Cblb7 blb7 0 8.9f

* bitline capacitance: settle after the precharge's input turns it off, a sink drains BL and then
* BLB while the other line floats, so that the pair of runs separates the lines' coupling. Each
* sink fades out over the last few mV above 0 V, because a line pulled below ground would open the
* access devices of the cells that store 1.
Vsinkbl sinkbl 0 pulse(0 1 {third+settle} 1p 1p {sinkfor} {4*period})
Vsinkblb sinkblb 0 pulse(0 1 {fourth+settle} 1p 1p {sinkfor} {4*period})
Vsensebl bl drainbl 0
Vsenseblb blb drainblb 0
Bsinkbl drainbl 0 i={sink}*v(sinkbl)*(1-exp(-max(v(drainbl),0)/5m))
Bsinkblb drainblb 0 i={sink}*v(sinkblb)*(1-exp(-max(v(drainblb),0)/5m))

* the rows store 1 and 0 in turn
.ic v(xr0.Q)={vdd} v(xr0.QB)=0 v(xr1.Q)=0 v(xr1.QB)={vdd} v(xr2.Q)={vdd} v(xr2.QB)=0
.ic v(xr3.Q)=0 v(xr3.QB)={vdd} v(xr4.Q)={vdd} v(xr4.QB)=0 v(xr5.Q)=0 v(xr5.QB)={vdd}
.ic v(xr6.Q)={vdd} v(xr6.QB)=0 v(xr7.Q)=0 v(xr7.QB)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p $&stop 0 2p
wrdata precharge.dat v(pcb) v(wen) v(bl) v(blb) i(vpinbl) i(vpinblb) i(vsensebl) i(vsenseblb)

* cross-check of the post script: ngspice's own meas of each restore
meas tran on0 when v(pcb)=$&half fall=1
meas tran on1 when v(pcb)=$&half fall=2
meas tran meas_restore0 trig v(pcb) val=$&half fall=1 targ v(bl) val=$&high td=$&on0 rise=1
meas tran meas_restore1 trig v(pcb) val=$&half fall=2 targ v(blb) val=$&high td=$&on1 rise=1
.endc
.end
