* Mosprism macro enabled with static logic and a static LO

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

* IBIAS from a supply of its own
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg

* static LO: each pin terminated by its 50 ohm source at 0 V, so the quads sit balanced
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50

* output load
rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
