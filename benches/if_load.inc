* I mixer's IF load as in the macro

* trim DAC, buffer and the wires estimated between them
xdac ifp ifn d0 d1 d2 d3 d4 d5 half ibdac vdda vddd 0 trim_dac
xbuf ifp ifn outp outn ibbuf vdda 0 buffer
cwifp ifp 0 25f
cwifn ifn 0 25f
cwoutp outp 0 30f
cwoutn outn 0 30f

.include $ROOT/benches/out_load.inc
