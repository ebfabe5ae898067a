* Trim at mid code with HALF

* each bit from its own source through 50 ohm, so a deck can alter vd0 to vd5 and vhalf
vd0 d0_src 0 0
vd1 d1_src 0 0
vd2 d2_src 0 0
vd3 d3_src 0 0
vd4 d4_src 0 0
vd5 d5_src 0 {vddd}
vhalf half_src 0 {vddd}
rd0 d0_src d0 50
rd1 d1_src d1 50
rd2 d2_src d2 50
rd3 d3_src d3 50
rd4 d4_src d4 50
rd5 d5_src d5 50
rhalf half_src half 50
