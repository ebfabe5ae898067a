* Conversion gain of five tones, trim at mid code

.param f_lo=2.9e9 lo_amp=0.6 emf=6.324m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* macro, enabled from the start, trim at mid code with HALF
.include $ROOT/ip/mosprism_rx.spice
xrx vdda vddd 0 rfin loip loin loqp loqn ibias outp outn
+ logic_hi logic_lo logic_hi logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi dec mosprism_rx
vlogic_hi logic_hi_src 0 {vddd}
rlogic_hi logic_hi_src logic_hi 50
vlogic_lo logic_lo_src 0 0
rlogic_lo logic_lo_src logic_lo 50

* hold the comparator latch low for the operating point
* With its clock stopped the latch is bistable. Left free, the operating point landed on its
* metastable point or fell back to a transient start, and a nodeset alone was not enough.
.ic v(xrx.xcmp.q)=0

* IBIAS from a supply of its own
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg

* LO from 50 ohm, 0.6 V peak open circuit, Q in quadrature
vloip loip_src 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vloin loin_src 0 sin(0 {lo_amp} {f_lo} 0 0 180)
vloqp loqp_src 0 sin(0 {lo_amp} {f_lo} 0 0 90)
vloqn loqn_src 0 sin(0 {lo_amp} {f_lo} 0 0 270)
rloip loip_src loip 50
rloin loin_src loin 50
rloqp loqp_src loqp 50
rloqn loqn_src loqn 50

* five tones at LO + 100 to 900 MHz, -40 dBm incident each, Newman phases in degrees
* The post script is given the same phases in radians and the incident amplitude, emf/2.
vt1 rf1 0 sin(0 {emf} {f_lo+100e6} 0 0 0)
vt2 rf2 rf1 sin(0 {emf} {f_lo+300e6} 0 0 36)
vt3 rf3 rf2 sin(0 {emf} {f_lo+500e6} 0 0 144)
vt4 rf4 rf3 sin(0 {emf} {f_lo+700e6} 0 0 324)
vt5 rf_src rf4 sin(0 {emf} {f_lo+900e6} 0 0 576)
rrfsrc rf_src rfin 50
crfwire rfin 0 30f

* output load
rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
* XSPICE is absent here, so trtol keeps its default of 7
foreach lo 2.9e9 6.0e9 9.1e9
  alterparam f_lo = $lo
  reset
  save v(outp) v(outn)
* step limit from the highest tone, off a whole fraction of the LO period
  let tmax = 1/(16.37*($lo + 1e9))
  echo LO $lo Hz: transient started
  tran 2p 30n 0 $&tmax
  wrdata conv_lo{$lo}.txt v(outp,outn)
  destroy all
  echo LO $lo Hz: done
end
.endc
.end
