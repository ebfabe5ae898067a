* Conversion gain after enable, tone present throughout

.param t_en=5n f_lo=6.0e9 lo_amp=0.6 emf=6.324m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* one tone at LO + 500 MHz from before EN, -40 dBm incident
* 2 ns windows hold one IF period and 12 LO periods, so the post script rejects LO ripple.
vtone rf_src 0 sin(0 {emf} {f_lo+500e6} 0 0 0)
.include $ROOT/benches/rx_harness.inc
.csparam t_stop={t_en+t_cal+22.5n}

.control
* Restore the default trtol, which XSPICE lowers to 1 because of the bridges.
set xtrtol=7
save v(outp) v(outn)
let tmax = 1/(16*(6.0e9 + 500e6))
* end 22.5 ns after CAL_DONE, which leaves the post script a settled final span
tran 5p $&t_stop 0 $&tmax

* resample on the 5 ps grid that the post script reads
linearize v(outp) v(outn)
wrdata settle_out.txt v(outp,outn)
.endc
.end
