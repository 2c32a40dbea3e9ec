* wenergy: write energy per flip of sram8t and sram6t, one word of 8 columns, column 0 of 8 rows
.param tr=20p start=300p period=2n
.param pre=20p drive=0 lead=20p restore=250p wlag=100p access=450p pcon=200p
.param pulse={lead+access-drive} held=0 wbcut=1
.param second={start+period}
.param ramp={start+2*period}
.param sink=25u sinkfor=450p cload=500f
.csparam sinkcurrent={sink} sinkwindow={sinkfor} capacitor={cload}
.csparam stop={start+2*period+1.5n}
.csparam half={vdd/2}

* the precharge returns pcon after the row inputs fall, 200 ps here against the write bench's 20 ps,
* because the row drivers hold WL and R open up to 174 ps past their inputs (ss, -40 C)

* drivers: ideal sources feed only their inputs and supplies
.subckt buffer in out sup wn1=0.15u wp1=0.3u wn2=0.5u wp2=1.0u
Xn1 mid in 0 0 sg13_lv_nmos w={wn1} l=0.13u ng=1
Xp1 mid in sup sup sg13_lv_pmos w={wp1} l=0.13u ng=1
Xn2 out mid 0 0 sg13_lv_nmos w={wn2} l=0.13u ng=1
Xp2 out mid sup sup sg13_lv_pmos w={wp2} l=0.13u ng=1
.ends

* precharge device (gate low is on) with its gate driver, from an active-high input
.subckt precharge line pcin pre gates
Xpgn pcg pcin 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Xpgp pcg pcin gates gates sg13_lv_pmos w=0.3u l=0.13u ng=1
Xp line pcg pre pre sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends

* precharge of each bitline, and the two pull-downs from active-low inputs
.subckt column bl blb pcbl pcblb dbl dblb pre gates drv
Xpbl bl pcbl pre gates precharge
Xpblb blb pcblb pre gates precharge
Xdgn0 g0 dbl 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdgp0 g0 dbl drv drv sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdgn1 g1 dblb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
Xdgp1 g1 dblb drv drv sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdbl bl g0 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
Xdblb blb g1 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends

* sram8t word
* row driver of the selected row, each line on a supply of its own. W's input returns wlag after
* WB's, and W's load slows its edge, so that W returns after WB on a slow edge. R's driver is twice
* WL's because R runs beside W, which falls as R rises (0.74 fF a cell between them).
Vroww8 roww8 0 {vdd}
Vrowwb8 rowwb8 0 {vdd}
Vrowwl8 rowwl8 0 {vdd}
Vrowr8 rowr8 0 {vdd}
Vw8in w8in 0 pwl(0 {vdd} {start-tr/2} {vdd} {start+tr/2} 0
+ {start+lead+restore+wlag-tr/2} 0 {start+lead+restore+wlag+tr/2} {vdd}
+ {second-tr/2} {vdd} {second+tr/2} 0 {second+lead+restore+wlag-tr/2} 0 {second+lead+restore+wlag+tr/2} {vdd})
Vwb8in wb8in 0 pwl(0 0 {start-tr/2} 0 {start+tr/2} {wbcut*vdd}
+ {start+lead+restore-tr/2} {wbcut*vdd} {start+lead+restore+tr/2} 0
+ {second-tr/2} 0 {second+tr/2} {wbcut*vdd} {second+lead+restore-tr/2} {wbcut*vdd} {second+lead+restore+tr/2} 0)
Vwl8in wl8in 0 pwl(0 0 {start+lead-tr/2} 0 {start+lead+tr/2} {vdd}
+ {start+lead+access-tr/2} {vdd} {start+lead+access+tr/2} 0
+ {second+lead-tr/2} 0 {second+lead+tr/2} {vdd} {second+lead+access-tr/2} {vdd} {second+lead+access+tr/2} 0)
Vr8in r8in 0 pwl(0 0 {start+lead-tr/2} 0 {start+lead+tr/2} {vdd}
+ {start+lead+access-tr/2} {vdd} {start+lead+access+tr/2} 0
+ {second+lead-tr/2} 0 {second+lead+tr/2} {vdd} {second+lead+access-tr/2} {vdd} {second+lead+access+tr/2} 0)
Xw8 w8in w8 roww8 buffer wn1=0.3u wp1=0.6u wn2=1.0u wp2=1.0u
Xwb8 wb8in wb8 rowwb8 buffer
Xwl8 wl8in wl8 rowwl8 buffer
Xr8 r8in r8 rowr8 buffer wn1=0.3u wp1=0.6u wn2=1.0u wp2=2.0u

* column 0: precharge, gate drivers and write drivers on supplies of their own
Vpre8 pre8 0 {vdd}
Vgates8 gates8 0 {vdd}
Vdrv8 drv8 0 {vdd}
* the driven bitline's precharge turns off for the write; the other's stays on when held is 1
Vpc8bl pc8bl 0 pwl(0 {vdd} {start-pre-tr/2} {vdd} {start-pre+tr/2} 0
+ {start+lead+access+pcon-tr/2} 0 {start+lead+access+pcon+tr/2} {vdd}
+ {second-pre-tr/2} {vdd} {second-pre+tr/2} {held*vdd}
+ {second+lead+access+pcon-tr/2} {held*vdd} {second+lead+access+pcon+tr/2} {vdd}
+ {ramp-tr/2} {vdd} {ramp+tr/2} 0)
Vpc8blb pc8blb 0 pwl(0 {vdd} {start-pre-tr/2} {vdd} {start-pre+tr/2} {held*vdd}
+ {start+lead+access+pcon-tr/2} {held*vdd} {start+lead+access+pcon+tr/2} {vdd}
+ {second-pre-tr/2} {vdd} {second-pre+tr/2} 0
+ {second+lead+access+pcon-tr/2} 0 {second+lead+access+pcon+tr/2} {vdd}
+ {ramp-tr/2} {vdd} {ramp+tr/2} 0)
Vd08in d08in 0 pulse({vdd} 0 {start+drive-tr/2} {tr} {tr} {pulse-tr} {4*period})
Vd18in d18in 0 pulse({vdd} 0 {second+drive-tr/2} {tr} {tr} {pulse-tr} {4*period})
Xcol8 bl8 blb8 pc8bl pc8blb d08in d18in pre8 gates8 drv8 column

* the written cell, row 0 of column 0
Vcell8 cell8 0 {vdd}
x8 bl8 blb8 wl8 r8 w8 wb8 cell8 0 sram8t

* rows 1 to 7 of column 0 in hold, storing 1 0 1 0 1 0 1; their row lines stand on the rails
Vhold8 hold8 0 {vdd}
x8h1 bl8 blb8 0 0 hold8 0 hold8 0 sram8t
x8h2 bl8 blb8 0 0 hold8 0 hold8 0 sram8t
x8h3 bl8 blb8 0 0 hold8 0 hold8 0 sram8t
x8h4 bl8 blb8 0 0 hold8 0 hold8 0 sram8t
x8h5 bl8 blb8 0 0 hold8 0 hold8 0 sram8t
x8h6 bl8 blb8 0 0 hold8 0 hold8 0 sram8t
x8h7 bl8 blb8 0 0 hold8 0 hold8 0 sram8t

* columns 1 to 7 take the same value as column 0, on their own sources
Vrest8 rest8 0 {vdd}
Vpcrestbl pcrestbl 0 pwl(0 {vdd} {start-pre-tr/2} {vdd} {start-pre+tr/2} 0
+ {start+lead+access+pcon-tr/2} 0 {start+lead+access+pcon+tr/2} {vdd}
+ {second-pre-tr/2} {vdd} {second-pre+tr/2} {held*vdd}
+ {second+lead+access+pcon-tr/2} {held*vdd} {second+lead+access+pcon+tr/2} {vdd}
+ {ramp-tr/2} {vdd} {ramp+tr/2} 0)
Vpcrestblb pcrestblb 0 pwl(0 {vdd} {start-pre-tr/2} {vdd} {start-pre+tr/2} {held*vdd}
+ {start+lead+access+pcon-tr/2} {held*vdd} {start+lead+access+pcon+tr/2} {vdd}
+ {second-pre-tr/2} {vdd} {second-pre+tr/2} 0
+ {second+lead+access+pcon-tr/2} 0 {second+lead+access+pcon+tr/2} {vdd}
+ {ramp-tr/2} {vdd} {ramp+tr/2} 0)
Vd0rest d0rest 0 pulse({vdd} 0 {start+drive-tr/2} {tr} {tr} {pulse-tr} {4*period})
Vd1rest d1rest 0 pulse({vdd} 0 {second+drive-tr/2} {tr} {tr} {pulse-tr} {4*period})
Xcol8c1 bl8c1 blb8c1 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
Xcol8c2 bl8c2 blb8c2 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
Xcol8c3 bl8c3 blb8c3 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
Xcol8c4 bl8c4 blb8c4 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
Xcol8c5 bl8c5 blb8c5 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
Xcol8c6 bl8c6 blb8c6 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
Xcol8c7 bl8c7 blb8c7 pcrestbl pcrestblb d0rest d1rest rest8 rest8 rest8 column
x8c1 bl8c1 blb8c1 wl8 r8 w8 wb8 rest8 0 sram8t
x8c2 bl8c2 blb8c2 wl8 r8 w8 wb8 rest8 0 sram8t
x8c3 bl8c3 blb8c3 wl8 r8 w8 wb8 rest8 0 sram8t
x8c4 bl8c4 blb8c4 wl8 r8 w8 wb8 rest8 0 sram8t
x8c5 bl8c5 blb8c5 wl8 r8 w8 wb8 rest8 0 sram8t
x8c6 bl8c6 blb8c6 wl8 r8 w8 wb8 rest8 0 sram8t
x8c7 bl8c7 blb8c7 wl8 r8 w8 wb8 rest8 0 sram8t

* sram6t word, the same arrangement
Vrow6 row6 0 {vdd}
Vwl6in wl6in 0 pwl(0 0 {start+lead-tr/2} 0 {start+lead+tr/2} {vdd}
+ {start+lead+access-tr/2} {vdd} {start+lead+access+tr/2} 0
+ {second+lead-tr/2} 0 {second+lead+tr/2} {vdd} {second+lead+access-tr/2} {vdd} {second+lead+access+tr/2} 0)
Xwl6 wl6in wl6 row6 buffer wn1=0.3u wp1=0.6u wn2=1.0u wp2=2.0u

Vpre6 pre6 0 {vdd}
Vgates6 gates6 0 {vdd}
Vdrv6 drv6 0 {vdd}
Vpc6bl pc6bl 0 pwl(0 {vdd} {start-pre-tr/2} {vdd} {start-pre+tr/2} 0
+ {start+lead+access+pcon-tr/2} 0 {start+lead+access+pcon+tr/2} {vdd}
+ {second-pre-tr/2} {vdd} {second-pre+tr/2} {held*vdd}
+ {second+lead+access+pcon-tr/2} {held*vdd} {second+lead+access+pcon+tr/2} {vdd}
+ {ramp-tr/2} {vdd} {ramp+tr/2} 0)
Vpc6blb pc6blb 0 pwl(0 {vdd} {start-pre-tr/2} {vdd} {start-pre+tr/2} {held*vdd}
+ {start+lead+access+pcon-tr/2} {held*vdd} {start+lead+access+pcon+tr/2} {vdd}
+ {second-pre-tr/2} {vdd} {second-pre+tr/2} 0
+ {second+lead+access+pcon-tr/2} 0 {second+lead+access+pcon+tr/2} {vdd}
+ {ramp-tr/2} {vdd} {ramp+tr/2} 0)
Vd06in d06in 0 pulse({vdd} 0 {start+drive-tr/2} {tr} {tr} {pulse-tr} {4*period})
Vd16in d16in 0 pulse({vdd} 0 {second+drive-tr/2} {tr} {tr} {pulse-tr} {4*period})
Xcol6 bl6 blb6 pc6bl pc6blb d06in d16in pre6 gates6 drv6 column

Vcell6 cell6 0 {vdd}
x6 bl6 blb6 wl6 cell6 0 sram6t

Vhold6 hold6 0 {vdd}
x6h1 bl6 blb6 0 hold6 0 sram6t
x6h2 bl6 blb6 0 hold6 0 sram6t
x6h3 bl6 blb6 0 hold6 0 sram6t
x6h4 bl6 blb6 0 hold6 0 sram6t
x6h5 bl6 blb6 0 hold6 0 sram6t
x6h6 bl6 blb6 0 hold6 0 sram6t
x6h7 bl6 blb6 0 hold6 0 sram6t

Vrest6 rest6 0 {vdd}
Xcol6c1 bl6c1 blb6c1 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
Xcol6c2 bl6c2 blb6c2 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
Xcol6c3 bl6c3 blb6c3 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
Xcol6c4 bl6c4 blb6c4 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
Xcol6c5 bl6c5 blb6c5 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
Xcol6c6 bl6c6 blb6c6 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
Xcol6c7 bl6c7 blb6c7 pcrestbl pcrestblb d0rest d1rest rest6 rest6 rest6 column
x6c1 bl6c1 blb6c1 wl6 rest6 0 sram6t
x6c2 bl6c2 blb6c2 wl6 rest6 0 sram6t
x6c3 bl6c3 blb6c3 wl6 rest6 0 sram6t
x6c4 bl6c4 blb6c4 wl6 rest6 0 sram6t
x6c5 bl6c5 blb6c5 wl6 rest6 0 sram6t
x6c6 bl6c6 blb6c6 wl6 rest6 0 sram6t
x6c7 bl6c7 blb6c7 wl6 rest6 0 sram6t

* bitline capacitance: after both writes, column 0's precharge stays off and a sink drains each
* bitline for sinkfor, so that its charge over its fall gives the capacitance
Isbl8 bl8 0 pulse(0 {sink} {ramp+100p} 1p 1p {sinkfor} {4*period})
Isblb8 blb8 0 pulse(0 {sink} {ramp+100p} 1p 1p {sinkfor} {4*period})
Isbl6 bl6 0 pulse(0 {sink} {ramp+100p} 1p 1p {sinkfor} {4*period})
Isblb6 blb6 0 pulse(0 {sink} {ramp+100p} 1p 1p {sinkfor} {4*period})

* capacitor-only case: a capacitor from 0 V charged through the precharge device alone, from the
* start of the run to its end
Vcvpre cvpre 0 {vdd}
Vcvgates cvgates 0 {vdd}
Vcvin cvin 0 pulse(0 {vdd} 200p {tr} {tr} {4*period} {8*period})
Xcv cv cvin cvpre cvgates precharge
Ccv cv 0 {cload}

* start state: column 0's cells store 1 in row 0, then 1 0 1 0 1 0 1; the other columns store 1
.ic v(x8.Q)={vdd} v(x8.QB)=0 v(x6.Q)={vdd} v(x6.QB)=0 v(cv)=0
.ic v(x8h1.Q)={vdd} v(x8h1.QB)=0 v(x8h2.Q)=0 v(x8h2.QB)={vdd} v(x8h3.Q)={vdd} v(x8h3.QB)=0
.ic v(x8h4.Q)=0 v(x8h4.QB)={vdd} v(x8h5.Q)={vdd} v(x8h5.QB)=0 v(x8h6.Q)=0 v(x8h6.QB)={vdd}
.ic v(x8h7.Q)={vdd} v(x8h7.QB)=0
.ic v(x6h1.Q)={vdd} v(x6h1.QB)=0 v(x6h2.Q)=0 v(x6h2.QB)={vdd} v(x6h3.Q)={vdd} v(x6h3.QB)=0
.ic v(x6h4.Q)=0 v(x6h4.QB)={vdd} v(x6h5.Q)={vdd} v(x6h5.QB)=0 v(x6h6.Q)=0 v(x6h6.QB)={vdd}
.ic v(x6h7.Q)={vdd} v(x6h7.QB)=0
.ic v(x8c1.Q)={vdd} v(x8c1.QB)=0 v(x8c2.Q)={vdd} v(x8c2.QB)=0 v(x8c3.Q)={vdd} v(x8c3.QB)=0
.ic v(x8c4.Q)={vdd} v(x8c4.QB)=0 v(x8c5.Q)={vdd} v(x8c5.QB)=0 v(x8c6.Q)={vdd} v(x8c6.QB)=0
.ic v(x8c7.Q)={vdd} v(x8c7.QB)=0
.ic v(x6c1.Q)={vdd} v(x6c1.QB)=0 v(x6c2.Q)={vdd} v(x6c2.QB)=0 v(x6c3.Q)={vdd} v(x6c3.QB)=0
.ic v(x6c4.Q)={vdd} v(x6c4.QB)=0 v(x6c5.Q)={vdd} v(x6c5.QB)=0 v(x6c6.Q)={vdd} v(x6c6.QB)=0
.ic v(x6c7.Q)={vdd} v(x6c7.QB)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p $&stop 0 2p
print sinkcurrent sinkwindow capacitor
wrdata wenergy.dat v(w8) v(wb8) v(wl8) v(r8) v(bl8) v(blb8) v(x8.Q) v(x8.QB)
+ v(wl6) v(bl6) v(blb6) v(x6.Q) v(x6.QB) v(cvin) v(cv)
+ v(roww8) i(vroww8) v(rowwb8) i(vrowwb8) v(rowwl8) i(vrowwl8) v(rowr8) i(vrowr8)
+ v(w8in) i(vw8in) v(wb8in) i(vwb8in) v(wl8in) i(vwl8in) v(r8in) i(vr8in)
+ v(pre8) i(vpre8) v(gates8) i(vgates8) v(drv8) i(vdrv8)
+ v(pc8bl) i(vpc8bl) v(pc8blb) i(vpc8blb) v(d08in) i(vd08in) v(d18in) i(vd18in)
+ v(cell8) i(vcell8) v(hold8) i(vhold8)
+ v(row6) i(vrow6) v(wl6in) i(vwl6in)
+ v(pre6) i(vpre6) v(gates6) i(vgates6) v(drv6) i(vdrv6)
+ v(pc6bl) i(vpc6bl) v(pc6blb) i(vpc6blb) v(d06in) i(vd06in) v(d16in) i(vd16in)
+ v(cell6) i(vcell6) v(hold6) i(vhold6)
+ v(cvpre) i(vcvpre)
.endc
.end
