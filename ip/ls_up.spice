* Logic-to-analog level shifter
.subckt ls_up IN OUT VDDD VDD VSS

* cascode bias, an hv diode on an lv diode
* VDDD would leave the cascodes about 0.3 V of drive at slow. This bias sits near 1.4 V, and
* an off lv drain stays under 1.2 V even as the first edge after a long pause kicks it
xrb VDD vcas VSS rppd w=0.5u l=90u b=0
xmbh vcas vcas vx VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbl vx vx VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb vcas VSS cap_cmim w=12u l=12u

* input complement on the logic rail
xmip inb IN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin inb IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascoded pull-downs
xmd1 a1 IN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmd2 a2 inb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmc1 na vcas a1 VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xmc2 nb vcas a2 VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* cross-coupled load
xmp1 na nb VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmp2 nb na VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output stage
* the pull-down is a third cascoded branch on inb, so the falling edge does not wait for na
* to be charged by the hv pmos; nb carries a matching gate load
xmop OUT na VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmod a3 inb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
xmoc OUT vcas a3 VSS sg13_hv_nmos w=16u l=0.45u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xmdp nbd nb VDD VDD sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends ls_up
