* bitline: load per row of BL and BLB in the extracted 2 x 2 tiles of sram8t and sram6t
* One bitline of column 0 ramps from 0 to vdd in 1 ns while the other stays at vdd and every cell
* holds; the charge the ramp delivers over the swing, over vdd and over the 2 rows of the tile is
* one row's load. alterparam swaps the two bitlines.
.param onbl=1
Vdd vdd 0 {vdd}
Vw w 0 {vdd}
Vwb wb 0 0
Vwl wl 0 0
Vramp ramp 0 pwl(0 0 0.2n 0 1.2n {vdd} 2n {vdd})
Ebl bl 0 vol='onbl*v(ramp) + (1-onbl)*v(vdd)'
Eblb blb 0 vol='(1-onbl)*v(ramp) + onbl*v(vdd)'
Vbl8 bl bl8 0
Vblb8 blb blb8 0
Vbl6 bl bl6 0
Vblb6 blb blb6 0

* prim_tile_sram8t_2x2: BL0 BLB0 BL1 BLB1 WL0 R0 W0 WB0 WL1 R1 W1 WB1 VDD VSS
x8 bl8 blb8 vdd vdd wl wl w wb wl wl w wb vdd 0 prim_tile_sram8t_2x2
* prim_tile_sram6t_2x2: BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS
x6 bl6 blb6 vdd vdd wl wl vdd 0 prim_tile_sram6t_2x2

.control
set num_threads=1
alterparam onbl = 1
reset
tran 1p 2n
meas tran qbl8 integ i(Vbl8) from=0.1n to=1.9n
meas tran qbl6 integ i(Vbl6) from=0.1n to=1.9n
let cbl8 = qbl8 / v(vdd)[0] / 2 * 1e15
let cbl6 = qbl6 / v(vdd)[0] / 2 * 1e15
echo "cbl8_ff = $&cbl8"
echo "cbl6_ff = $&cbl6"
alterparam onbl = 0
reset
tran 1p 2n
meas tran qblb8 integ i(Vblb8) from=0.1n to=1.9n
meas tran qblb6 integ i(Vblb6) from=0.1n to=1.9n
let cblb8 = qblb8 / v(vdd)[0] / 2 * 1e15
let cblb6 = qblb6 / v(vdd)[0] / 2 * 1e15
echo "cblb8_ff = $&cblb8"
echo "cblb6_ff = $&cblb6"
.endc
.end
