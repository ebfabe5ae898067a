* LNA as the macro holds it, LO static

vdda vdda 0 {vdd}
.include $ROOT/benches/bias.inc

* 30 fF of bench wire and the macro's 10 fF estimate at the RF pin, the deck's source beside them
crfwire rfin 0 30f
cwrf rfin 0 10f

* LNA into both mixers
xlna rfin lnaout vcas iblna vdda 0 lna
.include $ROOT/benches/lna_load.inc
.include $ROOT/benches/lo_static.inc
