* Buffer gain, IFP/IFN to OUTP/OUTN, into the output load

vdda vdda 0 {vdd}

* buffer under test, with the 300 uA that the bias block delivers into IB
xbuf inp inn outp outn ib vdda 0 buffer
iib vdda ib 300u

* inputs at the macro's IF common mode
.include $ROOT/benches/if_common_mode.inc
vinp inp 0 dc {if_cm} ac 0.5
vinn inn 0 dc {if_cm} ac 0.5 180

.include $ROOT/benches/out_load.inc

.control
save v(inp) v(inn) v(outp) v(outn)
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"
destroy all

ac lin 81 100e6 900e6
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let freq = real(frequency)
* walk the sweep for the smallest gain and its frequency
let index = 1
let gain_min = gain_db[0]
let freq_min = freq[0]
while index < length(gain_db)
  if gain_db[index] < gain_min
    let gain_min = gain_db[index]
    let freq_min = freq[index]
  end
  let index = index + 1
end
let freq_min_mhz = freq_min/1e6
echo "gain_min_db = $&gain_min"
echo "gain_min_mhz = $&freq_min_mhz"
.endc
.end
