* Analog rail header
.subckt power_switch EN VDDA VDDD VDDA_SW VSS

* enable shifter on the always-on rail
* 1.08 V of gate drive at slow, so the input device is wide against the pull-up
xmn1 ngate EN VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* pull-up of about 15 uA reads a missing VDDD as disabled and lifts the small shifter node within 1 ns
xmp1 ngate VSS VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 enhi ngate VDDA VDDA sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 enhi ngate VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 enlo enhi VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmn4 enlo enhi VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* header gate, fast off and slow on
* wide pull-up stops the header within 2 ns of EN falling
xmp3 hgate enhi VDDA VDDA sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* soft start: rss against the header gate ramps VDDA_SW over about 25 ns
xmn3 hpull enhi VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrss hgate hpull VSS rppd w=0.5u l=34u b=0

* header
* 2 mm of hv pmos, about 3 ohm on, keeps the drop near 50 mV at 17 mA with 2.25 V of gate drive
xmph VDDA_SW hgate VDDA VDDA sg13_hv_pmos w=2000u l=0.4u ng=200 as=383p ad=380p ps=2097u pd=2076u

* rail pull-down while disabled
xmpd VDDA_SW enlo VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends power_switch
