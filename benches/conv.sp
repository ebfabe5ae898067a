* Conversion gain of five tones, trim at mid code

.param f_lo=2.9e9 lo_amp=0.6 emf=6.324m
.include $ROOT/benches/rx_static.inc
.include $ROOT/benches/lo_running.inc

* five tones at LO + 100 to 900 MHz, -40 dBm incident each, Newman phases in degrees
* The post script is given the same phases in radians and the incident amplitude, emf/2.
vt1 rf1 0 sin(0 {emf} {f_lo+100e6} 0 0 0)
vt2 rf2 rf1 sin(0 {emf} {f_lo+300e6} 0 0 36)
vt3 rf3 rf2 sin(0 {emf} {f_lo+500e6} 0 0 144)
vt4 rf4 rf3 sin(0 {emf} {f_lo+700e6} 0 0 324)
vt5 rf_src rf4 sin(0 {emf} {f_lo+900e6} 0 0 576)
rrfsrc rf_src rfin 50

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
