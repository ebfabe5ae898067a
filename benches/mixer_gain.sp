* Mixer conversion gain, RF pin to IFP/IFN, with its DAC and buffer load

.param f_lo=2.9e9 lo_amp=0.6 emf=3m

* mixer, trim DAC at mid code with HALF and the buffer, as the macro holds them
.include $ROOT/ip/bias.spice
.include $ROOT/ip/trim_dac.spice
.include $ROOT/ip/buffer.spice
.include $ROOT/benches/mixer_fixture.inc
.include $ROOT/benches/trim_mid.inc

* bias outputs of the LNA and the Q mixer into their usual loads
rlna iblna 0 1k
rmixq ibmixq 0 1k

* LO from 50 ohm, 0.6 V peak open circuit
.include $ROOT/benches/lo_running.inc

* five tones at LO + 100 to 900 MHz, about 3 mV each at the pin
* 20 ohm stands for the output of the LNA's emitter follower, which drives the mixer.
vt1 rf1 0 sin(0 {emf} {f_lo+100e6} 0 0 0)
vt2 rf2 rf1 sin(0 {emf} {f_lo+300e6} 0 0 36)
vt3 rf3 rf2 sin(0 {emf} {f_lo+500e6} 0 0 144)
vt4 rf4 rf3 sin(0 {emf} {f_lo+700e6} 0 0 324)
vt5 rf_src rf4 sin(0 {emf} {f_lo+900e6} 0 0 576)
rrf rf_src lnaout 20

.control
set gain_min = 1000
foreach lo_mhz 2900 9100
  let lo = $lo_mhz*1e6
  alterparam f_lo = $&lo
  reset
  save v(lnaout) v(ifp) v(ifn)
  * Start from the operating point, let the LO settle for 5 ns, then keep one 10 ns period,
  * which holds a whole number of cycles of every tone.
  let tmax = 1/(25*(lo + 1e9))
  tran 2p 15n 5n $&tmax
  linearize v(lnaout) v(ifp) v(ifn)
  let t = time
  let vif = v(ifp) - v(ifn)
  let vrf = v(lnaout)
  foreach if_mhz 100 300 500 700 900
    let w_if = 2*pi*$if_mhz*1e6
    let w_rf = 2*pi*($lo_mhz + $if_mhz)*1e6
    let if_amp = 2*sqrt(mean(vif*cos(w_if*t))^2 + mean(vif*sin(w_if*t))^2)
    let rf_amp = 2*sqrt(mean(vrf*cos(w_rf*t))^2 + mean(vrf*sin(w_rf*t))^2)
    let gain = 20*log10(if_amp/rf_amp)
    let rf_mv = 1000*rf_amp
    echo "rf_lo{$lo_mhz}_if{$if_mhz}_mv = $&rf_mv"
    echo "gain_lo{$lo_mhz}_if{$if_mhz}_db = $&gain"
    let gain_worst = $gain_min
    if gain < gain_worst
      set gain_min = "$&gain"
    end
  end
  destroy all
end
echo "gain_min_db = $gain_min"
.endc
.end
