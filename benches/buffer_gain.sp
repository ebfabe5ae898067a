* Buffer gain, IFP/IFN to OUTP/OUTN, into the output load

vdda vdda 0 {vdd}

* buffer under test, with the 300 uA that the bias block delivers into IB
xbuf inp inn outp outn ib vdda 0 buffer
iib vdda ib 300u

* inputs at the macro's IF common mode, picked by the corner's rail
* Mean of IFP and IFN over the last 5 ns of a 12 ns conversion transient of the macro at each
* corner, LO at 2.9 GHz: 1.742 V at typ (2.5 V), 1.544 V at slow (2.25 V), 1.971 V at fast (2.75 V).
.param if_cm = {vdd < 2.4 ? 1.544 : (vdd < 2.6 ? 1.742 : 1.971)}
vinp inp 0 dc {if_cm} ac 0.5
vinn inn 0 dc {if_cm} ac 0.5 180

* output load
rload outp outn 1k
cloadp outp 0 0.5p
cloadn outn 0 0.5p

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
