* Power-down, wake-up, calibration and conversion, closed loop

.param t_en=5n f_lo=2.9e9 lo_amp=0.6 emf=6.324m t_rf=130n
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* five tones from 130 ns, after calibration, -40 dBm incident each, Newman phases
vt1 rf1 0 sin(0 {emf} {f_lo+100e6} {t_rf} 0 0)
vt2 rf2 rf1 sin(0 {emf} {f_lo+300e6} {t_rf} 0 36)
vt3 rf3 rf2 sin(0 {emf} {f_lo+500e6} {t_rf} 0 144)
vt4 rf4 rf3 sin(0 {emf} {f_lo+700e6} {t_rf} 0 324)
vt5 rf_src rf4 sin(0 {emf} {f_lo+900e6} {t_rf} 0 576)
.include $ROOT/benches/rx_harness.inc

.control
set worst_vce = 0
foreach lo 2.9e9 9.1e9
  alterparam f_lo = $lo
  reset
  save v(outp) v(outn) v(xrx.vdda_sw) v(xrx.lnaout) v(xrx.xlna.xamp.emit2) v(xrx.xlna.xamp.coll)
  + v(xrx.xlna.xamp.rep) v(xrx.xbuf.col) v(xrx.vrf)
  + v(xrx.xmixi.comp) v(xrx.xmixi.comn) v(xrx.xmixi.emp) v(xrx.xmixi.emn) v(xrx.ifp) v(xrx.ifn)
  + v(xrx.xmixq.comp) v(xrx.xmixq.comn) v(xrx.xmixq.emp) v(xrx.xmixq.emn) v(xrx.ifqp) v(xrx.ifqn)
  + v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
  let tmax = 1/(20*($lo + 1e9))
  tran 20p 150n 0 $&tmax

* collector-emitter voltage of every npn through the whole run
  let vce = 0
  let x = vecmax(v(xrx.xlna.xamp.emit2))
  echo npn lna q1: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xlna.xamp.coll) - v(xrx.xlna.xamp.emit2))
  echo npn lna q2: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.vdda_sw) - v(xrx.lnaout))
  echo npn lna q3: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xlna.xamp.rep))
  echo npn lna replica: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.vdda_sw) - v(xrx.vrf))
  echo npn bias rf follower: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xbuf.col) - v(outp))
  echo npn buffer p: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xbuf.col) - v(outn))
  echo npn buffer n: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xmixi.comp) - v(xrx.xmixi.emp))
  echo npn mixer i rf p: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xmixi.comn) - v(xrx.xmixi.emn))
  echo npn mixer i rf n: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifp) - v(xrx.xmixi.comp))
  echo npn mixer i quad 1: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifn) - v(xrx.xmixi.comp))
  echo npn mixer i quad 2: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifn) - v(xrx.xmixi.comn))
  echo npn mixer i quad 3: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifp) - v(xrx.xmixi.comn))
  echo npn mixer i quad 4: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xmixq.comp) - v(xrx.xmixq.emp))
  echo npn mixer q rf p: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.xmixq.comn) - v(xrx.xmixq.emn))
  echo npn mixer q rf n: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifqp) - v(xrx.xmixq.comp))
  echo npn mixer q quad 1: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifqn) - v(xrx.xmixq.comp))
  echo npn mixer q quad 2: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifqn) - v(xrx.xmixq.comn))
  echo npn mixer q quad 3: $&x V
  if x > vce
    let vce = x
  end
  let x = vecmax(v(xrx.ifqp) - v(xrx.xmixq.comn))
  echo npn mixer q quad 4: $&x V
  if x > vce
    let vce = x
  end
  echo LO $lo Hz: highest npn VCE $&vce V
  if vce > $worst_vce
    set worst_vce = $&vce
  end

* output for the post script, and the wake-up for the plot
  wrdata chain_lo{$lo}.txt v(outp,outn)
  wrdata chain_wave{$lo}.txt v(xrx.vdda_sw) v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(outp,outn)
  destroy all
end
echo vce_max_v = $worst_vce
.endc
.end
