* Conversion gain after enable, tone present throughout

.param t_en=5n f_lo=6.0e9 lo_amp=0.6 emf=6.324m
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* one tone at LO + 500 MHz from before EN, -40 dBm incident
* 2 ns windows hold one IF period and 12 LO periods, so the post script rejects LO ripple.
vtone rf_src 0 sin(0 {emf} {f_lo+500e6} 0 0 0)
.include $ROOT/benches/rx_harness.inc

.control
save v(outp) v(outn)
tran 5p 200n 0 5p
wrdata settle_out.txt v(outp,outn)
.endc
.end
