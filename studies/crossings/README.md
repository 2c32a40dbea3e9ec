# Crossings

The snm bench at the crossings that the specification's ranges allow, outside CI. `snm.toml`
includes the project's configuration and adds eight corners: sf and fs at -40 and 125 C, and ss
at -40 C and ff at 125 C, each at 1.08 V and 1.32 V. The seven locked corners and the 30 mismatch
samples run as well.

    signoff sim studies/crossings/crossings.toml snm

Results on the extracted cells, from that command on commit 50398fb, 2026-12-25
(signoff 1.6c). The rows hold_snm (at least 300 mV) and read_snm (at least 150 mV) are written for
1.2 V and the locked corners only; the figures at the crossings are held to the same limits here.

| corner | process | vdd | temp | hold, 8T | read, 8T | hold, 6T | read, 6T |
|---|---|---|---|---|---|---|---|
| sf_cold | sf | 1.20 V | -40 C | 504.9 mV | 314.9 mV | 503.5 mV | 285 mV |
| sf_hot | sf | 1.20 V | 125 C | 443.9 mV | 260.2 mV | 451.5 mV | 236.8 mV |
| fs_cold | fs | 1.20 V | -40 C | 478.3 mV | 263.5 mV | 482.9 mV | 239.7 mV |
| fs_hot | fs | 1.20 V | 125 C | 408 mV | 195.9 mV | 421.4 mV | 181.5 mV |
| ss_cold_low | ss | 1.08 V | -40 C | 476.6 mV | 282 mV | 478.5 mV | 254 mV |
| ss_cold_high | ss | 1.32 V | -40 C | 553.5 mV | 332 mV | 557.4 mV | 297 mV |
| ff_hot_low | ff | 1.08 V | 125 C | 373.2 mV | 191.6 mV | 382.5 mV | 178.9 mV |
| ff_hot_high | ff | 1.32 V | 125 C | 426.9 mV | 201.8 mV | 443.5 mV | 192.6 mV |

Every crossing holds both rows. The least figures are at ff, 125 C and 1.08 V: hold 373.2 mV and
read 191.6 mV for the 8T. No case needed mending, and none is added to signoff/pending.

The cells hold no resistor or capacitor device, so the kit's resistor and capacitor corners do not
bear on this bench; only the extracted wiring capacitance is passive.
