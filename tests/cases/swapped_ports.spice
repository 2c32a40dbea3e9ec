* The subcircuit line with R and WL swapped, as the deliberate fault writes it.
.SUBCKT sram8t
+ BL BLB R WL W WB VDD VSS
xN4
+ BLB R QB VSS
+ sg13_lv_nmos
+ w='0.300u' l='0.130u'
.ENDS
