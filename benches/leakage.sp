* leakage: hold current of sram8t and sram6t, each stored value in an instance of its own

* sram8t storing 1 (Q = vdd)
Vdd8q1 vdd8q1 0 {vdd}
Vbl8q1 bl8q1 0 {vdd}
Vblb8q1 blb8q1 0 {vdd}
Vwl8q1 wl8q1 0 0
Vr8q1 r8q1 0 0
Vw8q1 w8q1 0 {vdd}
Vwb8q1 wb8q1 0 0
x8q1 bl8q1 blb8q1 wl8q1 r8q1 w8q1 wb8q1 vdd8q1 0 sram8t

* sram8t storing 0 (Q = 0)
Vdd8q0 vdd8q0 0 {vdd}
Vbl8q0 bl8q0 0 {vdd}
Vblb8q0 blb8q0 0 {vdd}
Vwl8q0 wl8q0 0 0
Vr8q0 r8q0 0 0
Vw8q0 w8q0 0 {vdd}
Vwb8q0 wb8q0 0 0
x8q0 bl8q0 blb8q0 wl8q0 r8q0 w8q0 wb8q0 vdd8q0 0 sram8t

* sram6t, both stored values
Vwl6 wl6 0 0
Vdd6q1 vdd6q1 0 {vdd}
Vbl6q1 bl6q1 0 {vdd}
Vblb6q1 blb6q1 0 {vdd}
x6q1 bl6q1 blb6q1 wl6 vdd6q1 0 sram6t
Vdd6q0 vdd6q0 0 {vdd}
Vbl6q0 bl6q0 0 {vdd}
Vblb6q0 blb6q0 0 {vdd}
x6q0 bl6q0 blb6q0 wl6 vdd6q0 0 sram6t

.nodeset v(x8q1.Q)={vdd} v(x8q1.QB)=0 v(x8q0.Q)=0 v(x8q0.QB)={vdd}
.nodeset v(x6q1.Q)={vdd} v(x6q1.QB)=0 v(x6q0.Q)=0 v(x6q0.QB)={vdd}

.control
set wr_singlescale
set wr_vecnames
op

* cells
wrdata leakage_op.dat v(vdd8q1) vdd8q1#branch vbl8q1#branch vblb8q1#branch v(x8q1.Q) v(x8q1.QB)
+ vdd8q0#branch vbl8q0#branch vblb8q0#branch v(x8q0.Q) v(x8q0.QB)
+ vdd6q1#branch vbl6q1#branch vblb6q1#branch v(x6q1.Q) v(x6q1.QB)
+ vdd6q0#branch vbl6q0#branch vblb6q0#branch v(x6q0.Q) v(x6q0.QB)
+ vw8q1#branch vwb8q1#branch vwl8q1#branch vr8q1#branch vw8q0#branch vwb8q0#branch vwl8q0#branch vr8q0#branch
+ v(x8q1.a) v(x8q1.b) v(x8q0.a) v(x8q0.b)

* every net of the 8T instances but vss (node 0), for a lone-device run at the same bias
wrdata leakage_bias.dat v(vdd8q1) v(bl8q1) v(blb8q1) v(wl8q1) v(r8q1) v(w8q1) v(wb8q1)
+ v(x8q1.Q) v(x8q1.QB) v(x8q1.a) v(x8q1.b)
+ v(vdd8q0) v(bl8q0) v(blb8q0) v(wl8q0) v(r8q0) v(w8q0) v(wb8q0)
+ v(x8q0.Q) v(x8q0.QB) v(x8q0.a) v(x8q0.b)
.endc
.end
