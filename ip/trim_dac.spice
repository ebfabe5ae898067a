* Offset trim DAC
.subckt trim_dac IFP IFN D0 D1 D2 D3 D4 D5 HALF IB VDD VDDD VSS

* reference stack, 68 uA (20 units)
* hv diode on the lv diode sets the cascode gates; the steering nodes stay between
* 0.45 V at full scale and 1.1 V with no current, inside the lv limit
xmcr IB IB ref VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcb IB VSS cap_cmim w=15u l=15u

* reference diode as two halves at the ends of the sink rows
* Its fingers are the units' 1 um by 4 um, so the unit current, and the span that the search
* was set on, stay as they were at every corner.
xmrefa ref ref VSS VSS sg13_lv_nmos w=10u l=4u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u
xmrefb ref ref VSS VSS sg13_lv_nmos w=10u l=4u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u

* bit sinks, 1u/4u fingers everywhere, so narrow-width effects cancel in the ratios
* unit of 3.4 uA at about 0.45 V gate, lv nmos gm/ID table
* Each bit from 1 up is two halves placed symmetrically about the array's centre, and each half is
* its own instance, so it draws its own mismatch. Bit 0 and HALF sit at the centre of the two rows.
xms0 s0 ref VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1a s1 ref VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1b s1 ref VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2a s2 ref VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xms2b s2 ref VSS VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u
xms3a s3 ref VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
xms3b s3 ref VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u
xms4a s4 ref VSS VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
xms4b s4 ref VSS VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.7p ad=1.36p ps=13.4u pd=10.72u
xms5a s5 ref VSS VSS sg13_lv_nmos w=16u l=4u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xms5b s5 ref VSS VSS sg13_lv_nmos w=16u l=4u ng=16 as=3.06p ad=2.72p ps=24.12u pd=21.44u
xmsh sh ref VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit complements on the logic rail
xinv0 D0B D0 VDDD VSS sg13g2_inv_1
xinv1 D1B D1 VDDD VSS sg13g2_inv_1
xinv2 D2B D2 VDDD VSS sg13g2_inv_1
xinv3 D3B D3 VDDD VSS sg13g2_inv_1
xinv4 D4B D4 VDDD VSS sg13g2_inv_1
xinv5 D5B D5 VDDD VSS sg13g2_inv_1
xinvh HALFB HALF VDDD VSS sg13g2_inv_1

* steering pairs, 0.5 um of switch a unit
* Bits 3 to 5 switch in 4 um fingers, which keeps the extracted device count down. One
* finger width for the three keeps their gate-source drops, and so the sinks' drain voltages,
* equal: 2 um and 8 um fingers mixed put 0.13 LSB of DNL at code 32 at slow.
xmp0 cp D0 s0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn0 cn D0B s0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 cp D1 s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 cn D1B s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 cp D2 s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 cn D2B s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp3 cp D3 s3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn3 cn D3B s3 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 cp D4 s4 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmn4 cn D4B s4 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmp5 cp D5 s5 VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xmn5 cn D5B s5 VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
* the spare unit is dumped into VDDD while HALF is low, so its sink never leaves saturation
xmhn cn HALF sh VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhd VDDD HALFB sh VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascodes to the mixer loads
* 218 uA at full scale, two 10 um fingers each
xmcp IFP IB cp VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xmcn IFN IB cn VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
.ends trim_dac
