* Mixer conversion gain, RF pin to IFP/IFN, with its DAC and buffer load

.param f_lo=2.9e9 lo_amp=0.6 emf=3m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* mixer under test, biased by the bias block
xmix rf lop lon ifp ifn vrf vlo ibmix vdda 0 mixer
.include $ROOT/ip/bias.spice
xbias ibias vdda 0 vcas vrf vlo vloq iblna ibmix ibmixq ibbuf ibdac bias
* unused bias outputs into their usual block loads
rlna iblna 0 1k
rmixq ibmixq 0 1k

* IBIAS from a supply of its own
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg

* trim DAC at mid code with HALF, and the buffer with its output load
.include $ROOT/ip/trim_dac.spice
.include $ROOT/ip/buffer.spice
xdac ifp ifn lo lo lo lo lo hi hi ibdac vdda vddd 0 trim_dac
xbuf ifp ifn outp outn ibbuf vdda 0 buffer
vhi hi_src 0 {vddd}
rhi hi_src hi 50
vlo_code lo_src 0 0
rlo lo_src lo 50
rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p
* IF wires to the DAC and buffer, as estimated in the macro
cwifp ifp 0 25f
cwifn ifn 0 25f

* LO from 50 ohm, 0.6 V peak open circuit
vlop lop_src 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vlon lon_src 0 sin(0 {lo_amp} {f_lo} 0 0 180)
rlop lop_src lop 50
rlon lon_src lon 50

* five tones at LO + 100 to 900 MHz, about 3 mV each at the pin
* 20 ohm stands for the output of the LNA's emitter follower, which drives the mixer.
vt1 rf1 0 sin(0 {emf} {f_lo+100e6} 0 0 0)
vt2 rf2 rf1 sin(0 {emf} {f_lo+300e6} 0 0 36)
vt3 rf3 rf2 sin(0 {emf} {f_lo+500e6} 0 0 144)
vt4 rf4 rf3 sin(0 {emf} {f_lo+700e6} 0 0 324)
vt5 rf_src rf4 sin(0 {emf} {f_lo+900e6} 0 0 576)
rrf rf_src rf 20

.control
set gain_min = 1000
foreach lo_mhz 2900 9100
  let lo = $lo_mhz*1e6
  alterparam f_lo = $&lo
  reset
  save v(rf) v(ifp) v(ifn)
  * Start from the operating point, let the LO settle for 5 ns, then keep one 10 ns period,
  * which holds a whole number of cycles of every tone.
  let tmax = 1/(25*(lo + 1e9))
  tran 2p 15n 5n $&tmax
  linearize v(rf) v(ifp) v(ifn)
  let t = time
  let vif = v(ifp) - v(ifn)
  let vrf = v(rf)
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
