* Power-down, wake-up, calibration and conversion, closed loop

.param t_en=5n f_lo=2.9e9 lo_amp=0.6 emf=6.324m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* tones from 7.5 ns after CAL_DONE, and the run ends two 10 ns windows later
.param t_rf={t_en+t_cal+7.5n}
.csparam t_stop={t_en+t_cal+27.5n}

* five tones after calibration, -40 dBm incident each, Newman phases
vt1 rf1 0 sin(0 {emf} {f_lo+100e6} {t_rf} 0 0)
vt2 rf2 rf1 sin(0 {emf} {f_lo+300e6} {t_rf} 0 36)
vt3 rf3 rf2 sin(0 {emf} {f_lo+500e6} {t_rf} 0 144)
vt4 rf4 rf3 sin(0 {emf} {f_lo+700e6} {t_rf} 0 324)
vt5 rf_src rf4 sin(0 {emf} {f_lo+900e6} {t_rf} 0 576)

* step limit of the tones from t_rf on
* An idle lossless line caps every step at its delay while its wave changes slope, so a
* picovolt tone from t_rf holds the step to 1/(12.37 (f_LO + 1 GHz)) and the run up to it
* keeps the LO's own limit. ngspice cannot change tmax inside one transient.
vpace pace_src 0 sin(0 1p {f_lo+1e9} {t_rf} 0 0)
rpace_in pace_src pace_in 50
opace pace_in 0 pace_out 0 pace_line
rpace_out pace_out 0 50
.model pace_line ltra r=0 g=0 l={50/(12.37*(f_lo+1e9))} c={1/(50*12.37*(f_lo+1e9))} len=1
+ nosteplimit rel=1e-6 abs=1e-30

.include $ROOT/benches/rx_harness.inc

.control
* Restore the default trtol, which XSPICE lowers to 1 because of the bridges.
set xtrtol=7
set worst_vce = 0
set worst_device = none
set npn_devices = ( lna_q1 lna_q2 lna_q3 lna_replica bias_rf_follower
+ bias_lo_i_diode bias_lo_i_rf bias_lo_q_diode bias_lo_q_rf buffer_p buffer_n
+ mixer_i_rf_p mixer_i_rf_n mixer_i_quad_1 mixer_i_quad_2 mixer_i_quad_3 mixer_i_quad_4
+ mixer_q_rf_p mixer_q_rf_n mixer_q_quad_1 mixer_q_quad_2 mixer_q_quad_3 mixer_q_quad_4 )
foreach lo 2.9e9 9.1e9
  alterparam f_lo = $lo
  reset
  save v(outp) v(outn) v(xrx.vdda_sw) v(xrx.lnaout) v(xrx.xlna.xamp.emit2) v(xrx.xlna.xamp.coll)
  + v(xrx.xlna.xamp.rep) v(xrx.xbuf.col) v(xrx.vrf)
  + v(xrx.vloi) v(xrx.xbias.rcoli) v(xrx.xbias.remi) v(xrx.vloq) v(xrx.xbias.rcolq) v(xrx.xbias.remq)
  + v(xrx.xmixi.comp) v(xrx.xmixi.comn) v(xrx.xmixi.emp) v(xrx.xmixi.emn) v(xrx.ifp) v(xrx.ifn)
  + v(xrx.xmixq.comp) v(xrx.xmixq.comn) v(xrx.xmixq.emp) v(xrx.xmixq.emn) v(xrx.ifqp) v(xrx.ifqn)
  + v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* Keep the step limit off a whole fraction of the LO period, because a grid
* locked to the LO aliases the quad's switching harmonics into its self-heating.
  let tmax = 1/(12.37*$lo)
  echo LO $lo Hz: transient started
  tran 20p $&t_stop 0 $&tmax

* collector-emitter voltage of every npn through the whole run
  let lna_q1 = v(xrx.xlna.xamp.emit2)
  let lna_q2 = v(xrx.xlna.xamp.coll) - v(xrx.xlna.xamp.emit2)
  let lna_q3 = v(xrx.vdda_sw) - v(xrx.lnaout)
  let lna_replica = v(xrx.xlna.xamp.rep)
  let bias_rf_follower = v(xrx.vdda_sw) - v(xrx.vrf)
  let bias_lo_i_diode = v(xrx.vloi) - v(xrx.xbias.rcoli)
  let bias_lo_i_rf = v(xrx.xbias.rcoli) - v(xrx.xbias.remi)
  let bias_lo_q_diode = v(xrx.vloq) - v(xrx.xbias.rcolq)
  let bias_lo_q_rf = v(xrx.xbias.rcolq) - v(xrx.xbias.remq)
  let buffer_p = v(xrx.xbuf.col) - v(outp)
  let buffer_n = v(xrx.xbuf.col) - v(outn)
  let mixer_i_rf_p = v(xrx.xmixi.comp) - v(xrx.xmixi.emp)
  let mixer_i_rf_n = v(xrx.xmixi.comn) - v(xrx.xmixi.emn)
  let mixer_i_quad_1 = v(xrx.ifp) - v(xrx.xmixi.comp)
  let mixer_i_quad_2 = v(xrx.ifn) - v(xrx.xmixi.comp)
  let mixer_i_quad_3 = v(xrx.ifn) - v(xrx.xmixi.comn)
  let mixer_i_quad_4 = v(xrx.ifp) - v(xrx.xmixi.comn)
  let mixer_q_rf_p = v(xrx.xmixq.comp) - v(xrx.xmixq.emp)
  let mixer_q_rf_n = v(xrx.xmixq.comn) - v(xrx.xmixq.emn)
  let mixer_q_quad_1 = v(xrx.ifqp) - v(xrx.xmixq.comp)
  let mixer_q_quad_2 = v(xrx.ifqn) - v(xrx.xmixq.comp)
  let mixer_q_quad_3 = v(xrx.ifqn) - v(xrx.xmixq.comn)
  let mixer_q_quad_4 = v(xrx.ifqp) - v(xrx.xmixq.comn)
  let vce = 0
  set vce_device = none
  set vce_ns = 0
  foreach device $npn_devices
    meas tran npn_vce max {$device}
    meas tran npn_vce_at max_at {$device}
    let peak_ns = npn_vce_at*1e9
    echo npn $device: $&npn_vce V at $&peak_ns ns
    if npn_vce > vce
      let vce = npn_vce
      set vce_device = $device
      set vce_ns = $&peak_ns
    end
  end
  echo LO $lo Hz: highest npn VCE $&vce V, $vce_device at $vce_ns ns
  if vce > $worst_vce
    set worst_vce = $&vce
    set worst_device = "$vce_device at $vce_ns ns, f_lo $lo"
  end

* output for the post script, and the wake-up for the plot
  wrdata chain_lo{$lo}.txt v(outp,outn)
  wrdata chain_wave{$lo}.txt v(xrx.vdda_sw) v(vddd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(outp,outn)
  destroy all
  echo LO $lo Hz: done
end
echo highest npn VCE: $worst_device
echo vce_max_v = $worst_vce
.endc
.end
