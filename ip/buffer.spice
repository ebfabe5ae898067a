* IF output buffer
.subckt buffer INP INN OUTP OUTN IB VDD VSS

* shared collector drop
* 132 ohm carries both followers, 0.53 V at 4 mA; the two signal currents cancel on the shared node
* 100 ohm put 1.51 V across a follower at ss, 2.75 V and 0 C under a -22 dBm tone, because the
* output's falling half adds about 0.17 V to the quiescent 1.34 V
* At 3.7 um the chain deck stopped on its step at ss, 2.75 V and 0 C; 3.6 and 3.8 um ran through.
xrd VDD col VSS rppd w=8u l=3.8u b=0
xcd col VSS cap_cmim w=25u l=25u

* followers
* 0.5 mA an emitter, near peak fT (npn13G2 fT table)
* Nx=4 rather than 1 because the emitter resistance alone cost 0.5 dB of gain
xqp col INP OUTP VSS npn13G2 Nx=4
xqn col INN OUTN VSS npn13G2 Nx=4

* sinks, 2 mA a side from 300 uA of IB
* hv nmos keeps the 1.3 V output at fast off a 1.2 V device
* 5 um fingers in reference and sinks alike, so the ratio holds at 6.7
xmr IB IB VSS VSS sg13_hv_nmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xmsp OUTP IB VSS VSS sg13_hv_nmos w=400u l=1u ng=80 as=69.7p ad=68p ps=437.9u pd=427.2u
xmsn OUTN IB VSS VSS sg13_hv_nmos w=400u l=1u ng=80 as=69.7p ad=68p ps=437.9u pd=427.2u
.ends buffer
