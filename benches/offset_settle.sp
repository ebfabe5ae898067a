* Output offset settling on wake-up, search held at mid code

.param t_en=1n f_lo=2.9e9 lo_amp=0.6
.csparam t_en={t_en}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* macro, trim at mid code with HALF, comparator clock stopped
.include $ROOT/ip/mosprism_rx.spice
xrx vdda vddd 0 rfin loip loin loqp loqn ibias outp outn
+ hdr_en logic_lo logic_hi logic_lo logic_lo logic_lo logic_lo logic_lo logic_hi dec mosprism_rx

* logic pins through 50 ohm with 50 ps edges
* HDR_EN rises 7.5 ns after EN, where the search raises it.
vlogic_hi logic_hi_src 0 {vddd}
rlogic_hi logic_hi_src logic_hi 50
vlogic_lo logic_lo_src 0 0
rlogic_lo logic_lo_src logic_lo 50
vhdr hdr_src 0 pwl(0 0 {t_en+7.5n} 0 {t_en+7.55n} {vddd})
rhdr hdr_src hdr_en 50

.include $ROOT/benches/ibias.inc

.include $ROOT/benches/lo_running.inc

* RF input terminated, no signal
rrfsrc rfin 0 50
crfwire rfin 0 30f

.include $ROOT/benches/out_load.inc

.control
set worst_settle = 0
set worst_lo = none
foreach lo 2.9e9 9.1e9
  alterparam f_lo = $lo
  reset
  save v(outp) v(outn)

* Keep the step limit off a whole fraction of the LO period, because a grid
* locked to the LO aliases the quad's switching harmonics into its self-heating.
  let tmax = 1/(12.37*$lo)
* 27 LO periods, over which the step grid's phase against the LO comes round
  let window = 27/$lo
  let tstop = t_en + 185.5e-9
  echo LO $lo Hz: transient started
  tran 20p $&tstop 0 $&tmax

* compare the offset around each grid time with the same window 100 ns later
  let offset = v(outp) - v(outn)
  let last_miss = 0
  let step = 0
  while step < 21
    let start = t_en + 30e-9 + step*2.5e-9 - window/2
    let stop = start + window
    meas tran early avg offset from=$&start to=$&stop
    let start = start + 100e-9
    let stop = stop + 100e-9
    meas tran late avg offset from=$&start to=$&stop
    if abs(early - late) > 1e-3
      let last_miss = step + 1
    end
    let step = step + 1
  end

* first grid time after the last miss, 82.5 ns if the last one missed
  let settle = 30 + last_miss*2.5
  let end_mv = late*1e3
  echo LO $lo Hz: offset within 1 mV of its final from $&settle ns after EN, $&end_mv mV at the end
  if settle > $worst_settle
    set worst_settle = $&settle
    set worst_lo = $lo
  end
  if $lo = 2.9e9
    set end_low_mv = $&end_mv
  else
    set end_high_mv = $&end_mv
  end
  destroy all
end
echo settle_ns = $worst_settle
echo settle worst at LO $worst_lo Hz
echo offset_end_low_lo_mv = $end_low_mv
echo offset_end_high_lo_mv = $end_high_mv
.endc
.end
