* Mosprism macro enabled with static logic

* macro, header closed, trim at mid code with HALF, comparator clock stopped
.include $ROOT/ip/mosprism_rx.spice
xrx vdda vddd 0 rfin loip loin loqp loqn ibias outp outn
+ logic_hi logic_lo logic_hi logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi dec mosprism_rx
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlogic_hi logic_hi_src 0 {vddd}
rlogic_hi logic_hi_src logic_hi 50
vlogic_lo logic_lo_src 0 0
rlogic_lo logic_lo_src logic_lo 50

* hold the comparator latch low for a transient's operating point
* With its clock stopped the latch is bistable. Left free, the operating point landed on its
* metastable point or fell back to a transient start, and a nodeset alone was not enough.
.ic v(xrx.xcmp.q)=0

.include $ROOT/benches/ibias.inc

* 30 fF of bench wire at the RF pin, the deck's source beside it
crfwire rfin 0 30f

.include $ROOT/benches/out_load.inc
