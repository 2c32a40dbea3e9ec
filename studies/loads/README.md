# Bitline load per row

The cell benches stand in for the other seven rows of an 8-row column with one capacitor on each
bitline. Its value comes from the extracted 2 x 2 tiles. `bitline.sp` ramps one bitline of column 0
from 0 to vdd in 1 ns while the other stays at vdd and every cell holds, and takes the charge that
the ramp delivers over the swing. That charge over vdd and over the tile's two rows is the load of
one row, wiring, junctions and coupling to the other bitline included.

    signoff sim studies/loads/loads.toml bitline

Results on the extracted tiles, from that command on commit 5daf10f with this study added,
2026-12-25 (signoff 1.6c):

| corner | 8T BL | 8T BLB | 6T BL | 6T BLB |
|---|---|---|---|---|
| tt, 27 C | 1.482 fF | 1.120 fF | 1.267 fF | 1.095 fF |
| tt, -40 C | 1.478 fF | 1.157 fF | 1.266 fF | 1.093 fF |
| tt, 125 C | 1.475 fF | 1.119 fF | 1.270 fF | 1.099 fF |
| ss, -40 C | 1.489 fF | 1.123 fF | 1.273 fF | 1.102 fF |
| ss, 125 C | 1.501 fF | 1.123 fF | 1.278 fF | 1.110 fF |
| ff, -40 C | 1.456 fF | 1.118 fF | 1.260 fF | 1.084 fF |
| ff, 125 C | 1.463 fF | 1.116 fF | 1.263 fF | 1.089 fF |

The corners move the load by under 3 %, so the benches use the tt figures for seven rows:

| capacitor | value |
|---|---|
| 8T BL, 7 rows | 10.4 fF |
| 8T BLB, 7 rows | 7.8 fF |
| 6T BL, 7 rows | 8.9 fF |
| 6T BLB, 7 rows | 7.7 fF |

The eighth row is the cell under test. The tiles hold no periphery, so the junctions of the
precharge and the write driver are not in these figures and come from the benches' own devices.
