* dff: clock-to-output, setup and hold of sram_dff on its loads in the block
.param tr=20p period=1.2n first=100p second={first+period}
.param setup=500p hold=1n early=400p late=1n
.csparam settled={early} kept={late}
.csparam begin={second-early-50p} stop={second+1n}
.csparam edge={second} half={vdd/2}

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {first-tr/2} {tr} {tr} {period/2-tr} {period})

* the first edge takes the old value, the second the new one. D changes setup ahead of the second
* edge and returns hold after it; each flip-flop sees one direction.
Vdrise drise 0 pwl(0 0 {second-setup-tr/2} 0 {second-setup+tr/2} {vdd}
+ {second+hold-tr/2} {vdd} {second+hold+tr/2} 0)
Vdfall dfall 0 pwl(0 {vdd} {second-setup-tr/2} {vdd} {second-setup+tr/2} 0
+ {second+hold-tr/2} 0 {second+hold+tr/2} {vdd})

* idle control and column lines: the row driver's windows closed, the write driver off
Vidle idle 0 0
Vline line 0 {vdd}

* sram_dff: D CLK Q QB VDD VSS, Q on a row driver's SEL and QB on a write driver's DB
xrise drise clk qrise qbrise vdd 0 sram_dff
xrowrise qrise idle idle idle idle wrise wbrise wlrise rrise vdd 0 sram_rowdrv
xdrvrise line line idle qbrise idle 0 sram_wdriver

xfall dfall clk qfall qbfall vdd 0 sram_dff
xrowfall qfall idle idle idle idle wfall wbfall wlfall rfall vdd 0 sram_rowdrv
xdrvfall line line idle qbfall idle 0 sram_wdriver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* offset lists and the loop index in the const plot, which every run's plot can see
compose setups start=0 stop=300e-12 step=5e-12
compose holds start=-100e-12 stop=100e-12 step=5e-12
let k = 0
let value = 0

* reference: D settled early and held past the run. Points are kept from begin only, after CLK
* has fallen, to keep the file small.
alterparam setup = $&settled
alterparam hold = $&kept
reset
tran 2p $&stop $&begin 2p
let kind = 0 * time
let offset = 0 * time
wrdata dff.dat v(clk) v(drise) v(qrise) v(dfall) v(qfall) kind offset
meas tran meas_clk_to_q_rise trig v(clk) val=$&half rise=1 td=$&begin targ v(qrise) val=$&half rise=1 td=$&edge
meas tran meas_clk_to_q_fall trig v(clk) val=$&half rise=1 td=$&begin targ v(qfall) val=$&half fall=1 td=$&edge

* each sweep appends its runs to dff.dat, a header line ahead of each
set appendwrite

alterparam hold = $&kept
let k = 0
while k < length(setups)
  let value = setups[k]
  alterparam setup = $&value
  reset
  tran 2p $&stop $&begin 2p
  let kind = 0 * time + 1
  let offset = 0 * time + value
  wrdata dff.dat v(clk) v(drise) v(qrise) v(dfall) v(qfall) kind offset
  let k = k + 1
end

alterparam setup = $&settled
let k = 0
while k < length(holds)
  let value = holds[k]
  alterparam hold = $&value
  reset
  tran 2p $&stop $&begin 2p
  let kind = 0 * time + 2
  let offset = 0 * time + value
  wrdata dff.dat v(clk) v(drise) v(qrise) v(dfall) v(qfall) kind offset
  let k = k + 1
end
.endc
.end
