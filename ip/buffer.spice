* IF output buffer
.subckt buffer INP INN OUTP OUTN IB VDD VSS

* shared collector drop
* 132 ohm carries both followers, 0.53 V at 4 mA; the two signal currents cancel on the shared node
* 100 ohm put 1.51 V across a follower at ss, 2.75 V and 0 C under a -22 dBm tone, because the
* output's falling half adds about 0.17 V to the quiescent 1.34 V
* At 3.7 um the chain deck stopped on its step at ss, 2.75 V and 0 C; 3.6 and 3.8 um ran through.
xrd VDD col VSS rppd w=8u l=3.8u b=0
xcd col VSS cap_cmim w=25u l=25u

* followers, four single-emitter devices a side, as drawn
* 0.5 mA an emitter, near peak fT (npn13G2 fT table)
* four a side rather than one because the emitter resistance alone cost 0.5 dB of gain
xqp_0 col INP OUTP VSS npn13G2 Nx=1
xqp_1 col INP OUTP VSS npn13G2 Nx=1
xqp_2 col INP OUTP VSS npn13G2 Nx=1
xqp_3 col INP OUTP VSS npn13G2 Nx=1
xqn_0 col INN OUTN VSS npn13G2 Nx=1
xqn_1 col INN OUTN VSS npn13G2 Nx=1
xqn_2 col INN OUTN VSS npn13G2 Nx=1
xqn_3 col INN OUTN VSS npn13G2 Nx=1

* sinks, 2 mA a side from 300 uA of IB
* hv nmos keeps the 1.3 V output at fast off a 1.2 V device
* Every drawn finger extracts as a MOS of its own, so the fingers are long: 30 um in the reference
* and 40 um in the sinks. Both are far wider than the width offset that would move the 6.7 ratio.
xmr IB IB VSS VSS sg13_hv_nmos w=60u l=1u ng=2 as=20.4p ad=11.4p ps=121.36u pd=60.76u
xmsp OUTP IB VSS VSS sg13_hv_nmos w=400u l=1u ng=10 as=88p ad=76p ps=484.4u pd=403.8u
xmsn OUTN IB VSS VSS sg13_hv_nmos w=400u l=1u ng=10 as=88p ad=76p ps=484.4u pd=403.8u
.ends buffer
