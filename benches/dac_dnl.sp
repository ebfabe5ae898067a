* Trim DAC differential nonlinearity over the 64 codes

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* DAC alone, fed the 68 uA that the bias block delivers into IB
.include $ROOT/ip/trim_dac.spice
xdac ifp ifn d0 d1 d2 d3 d4 d5 half ib vdda vddd 0 trim_dac
iib vdda ib 68u

* IFP and IFN held at the mixer loads' IF common mode of the macro
.include $ROOT/benches/if_common_mode.inc
vifp ifp 0 {if_cm}
vifn ifn 0 {if_cm}

* code bits and HALF at the logic rail, selected from the control loop
.csparam rail = {vddd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vselh selh 0 0
ed0 d0 0 sel0 0 {vddd}
ed1 d1 0 sel1 0 {vddd}
ed2 d2 0 sel2 0 {vddd}
ed3 d3 0 sel3 0 {vddd}
ed4 d4 0 sel4 0 {vddd}
ed5 d5 0 sel5 0 {vddd}
edh half 0 selh 0 {vddd}

.control
* Every code's plot is destroyed before the next operating point, so a failed point leaves
* no current behind to be read as that code's.
echo "dac_codes" > dac_codes.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  destroy all
  let b0 = $code - 2 * floor($code / 2)
  let b1 = floor($code / 2) - 2 * floor($code / 4)
  let b2 = floor($code / 4) - 2 * floor($code / 8)
  let b3 = floor($code / 8) - 2 * floor($code / 16)
  let b4 = floor($code / 16) - 2 * floor($code / 32)
  let b5 = floor($code / 32)
  alter vsel0 dc = $&b0
  alter vsel1 dc = $&b1
  alter vsel2 dc = $&b2
  alter vsel3 dc = $&b3
  alter vsel4 dc = $&b4
  alter vsel5 dc = $&b5
  op
  let diff = i(vifn) - i(vifp)
  echo "code $code $&diff" >> dac_codes.txt
end

* step HALF in at mid code
destroy all
alter vsel0 dc = 0
alter vsel1 dc = 0
alter vsel2 dc = 0
alter vsel3 dc = 0
alter vsel4 dc = 0
alter vsel5 dc = 1
alter vselh dc = 1
op
let diff = i(vifn) - i(vifp)
echo "half 32 $&diff" >> dac_codes.txt
echo "DAC sweep: done"
.endc
.end
