* LNA shunt-feedback loop gain

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include $ROOT/benches/bias.inc
.include $ROOT/benches/lo_static.inc

* source at RFIN, opened or 50 ohm by alter, with the bench's and the macro's wire at the pin
rsource rfin 0 1e9
crfwire rfin 0 30f
cwrf rfin 0 10f

* device under test, the LNA loop broken between the follower and its feedback network
xlna_amp rfin lna_base lnaout vcas iblna vdda 0 lna_amp
xlna_feedback feedback_in lna_base 0 lna_feedback

* loop wires of the lna cell, the OUT wire split at the break
cwout_amp lnaout 0 0.5f
cwout_feedback feedback_in 0 0.5f
cwbase lna_base 0 1f

* both mixers as the load, the I mixer's IF path at mid code with HALF
.include $ROOT/benches/lna_load.inc
.include $ROOT/benches/if_load.inc
.include $ROOT/benches/trim_mid.inc

* double-injection probe, voltage then current
vprobe feedback_in lnaout dc 0 ac 0
iprobe 0 lnaout dc 0 ac 0

.control
save lnaout feedback_in vprobe#branch
op

* loop gain with RFIN open, then with the 50 ohm source
set pm_min = 180
set peak_open = -1000
set peak_50 = -1000
set band_50 = -1000
foreach load 1e9 50
  alter rsource = $load

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1e6 300e9
  let tv = -v(lnaout)/v(feedback_in)
  set voltage_plot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1e6 300e9
* i(vprobe) flows from feedback_in through the probe into lnaout, so -iv enters the feedback side
  let iv = i(vprobe)
  let ti = (1 + iv)/(-iv)

* combine both injections into the return ratio
* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), keeps the loading on both sides of the break.
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_peak = vecmax(loop_db)
  let in_band = (frequency ge 3e9) and (frequency le 10e9)
  let band_peak = vecmax(loop_db*in_band - 1000*(1 - in_band))

* find every 0 dB crossing and its phase margin
  let n = length(loop_db)
  let k = 1
  while k < n
    if (loop_db[k-1] ge 0) ne (loop_db[k] ge 0)
      let wrapped = loop_phase[k] - 360*floor((loop_phase[k] + 180)/360)
      let margin = 180 - abs(wrapped)
      let crossing = real(frequency[k])
      echo crossing at $&crossing Hz, phase margin $&margin deg, source $load ohm
      if margin lt $pm_min
        set pm_min = $&margin
      end
    end
    let k = k + 1
  end
  if $load eq 50
    set peak_50 = $&loop_peak
    set band_50 = $&band_peak
  else
    set peak_open = $&loop_peak
  end
end

echo loop_gain_open_max_db = $peak_open
echo loop_gain_50ohm_max_db = $peak_50
echo loop_gain_50ohm_band_max_db = $band_50

* give no margin where the loop gain never crossed 0 dB, so that the row fails
if $pm_min lt 180
  echo phase_margin_min_deg = $pm_min
else
  echo no 0 dB crossing of the loop gain, so no phase margin
end
.endc
.end
