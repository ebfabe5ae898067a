* Power-down current and active power

.param t_en=40n f_lo=2.9e9 lo_amp=0.6
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrf rf_src 0 0
.include $ROOT/benches/rx_harness.inc

* active window from 7.5 ns after CAL_DONE
.csparam t_active={t_en+t_cal+7.5n}
.csparam t_active_end={t_en+t_cal+17.5n}
.csparam t_stop={t_en+t_cal+22.5n}

.control
* Restore the default trtol, which XSPICE lowers to 1 because of the bridges.
set xtrtol=7
save v(vdda) v(vddd) i(vdda) i(vddd) v(cal_done)

* Keep the step limit off a whole fraction of the LO period, because a grid
* locked to the LO aliases the quad's switching harmonics into its self-heating.
let tmax = 1/(12.37*2.9e9)
tran 5p $&t_stop 0 $&tmax

* power-down: VDDA current with EN low and the LO running
meas tran pd_current avg i(vdda) from=20n to=40n
let pd_ua = -pd_current*1e6
echo pd_current_ua = $&pd_ua

* active: both rails after calibration, over 29 LO periods
meas tran done_at when v(cal_done)=0.5 rise=1
meas tran ia avg i(vdda) from=$&t_active to=$&t_active_end
meas tran id avg i(vddd) from=$&t_active to=$&t_active_end
let active = -(ia*v(vdda)[0] + id*v(vddd)[0])*1e3
echo active_mw = $&active
.endc
.end
