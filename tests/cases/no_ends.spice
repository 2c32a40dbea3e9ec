* A garbled netlist: the subcircuit is never closed.
.SUBCKT sram8t
+ BL BLB WL R W WB VDD VSS
xN4
+ BLB R QB VSS
+ sg13_lv_nmos
+ w='0.300u' l='0.130u'
