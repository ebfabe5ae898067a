* Wake-up calibration, LO on and no RF

.param t_en=5n f_lo=2.9e9 lo_amp=0.6
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrf rf_src 0 0
.include $ROOT/benches/rx_harness.inc

.control
* Restore the default trtol, which XSPICE lowers to 1 because of the bridges.
set xtrtol=7
set worst_done = 0
set worst_residual = 0
set worst_before = 0
foreach lo 2.9e9 9.1e9
  alterparam f_lo = $lo
  reset
  save v(outp) v(outn) v(cal_done) v(vddd)

* Keep the step limit off a whole fraction of the LO period, because a grid
* locked to the LO aliases the quad's switching harmonics into its
* self-heating, which moved the offsets by more than 1 mV. A coarser limit of
* 1/(9.37 f_LO) stopped with "timestep too small" on the rail ramp at fast.
  let tmax = 1/(12.37*$lo)
* stop just after a residual window of about 5.5 ns from 124.5 ns
  let t_avg_end = 124.5e-9 + floor(5.5e-9*$lo + 0.5)/$lo
  let t_stop = t_avg_end + 0.1e-9
  tran 20p $&t_stop 0 $&tmax

* offset before trim, mid code with HALF during the settle wait
  let vout = v(outp) - v(outn)
  meas tran before avg vout from=50n to=60n
* residual after the search, over a whole number of LO periods
  meas tran residual avg vout from=124.5n to=$&t_avg_end
  meas tran done_at when v(cal_done)=0.6 rise=1
  let before_mv = abs(before)*1e3
  let residual_mv = abs(residual)*1e3
  let done_ns = done_at*1e9 - 5
  echo LO $lo Hz: before $&before_mv mV, residual $&residual_mv mV, done at $&done_ns ns
  if residual_mv > $worst_residual
    set worst_residual = $&residual_mv
  end
  if before_mv > $worst_before
    set worst_before = $&before_mv
  end
  if done_ns > $worst_done
    set worst_done = $&done_ns
  end
  destroy all
end
echo cal_done_ns = $worst_done
echo residual_offset_mv = $worst_residual
echo offset_before_trim_mv = $worst_before
.endc
.end
