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
* soft start: rss against the header gate sets the VDDA_SW ramp through the stress region
xmn3 hpull enhi VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrss hgate hpull VSS rppd w=0.5u l=34u b=0

* replica level two VSG under VDDA, fed only while enabled
* wide lower diode at about 0.2 uA/um, below the header's density at the start of the ramp
xmr1 rep1 rep1 VDDA VDDA sg13_hv_pmos w=80u l=0.4u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* upper diode in its own well, so the follower's body effect lifts its stop by about 0.1 V
xmr2 vrep vrep rep1 rep1 sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 19 kohm, 15 to 60 uA, settles vrep within about 2 ns of enable
* the pull-ups hold the stack at VDDA in power-down
xrrep vrep rsink VSS rppd w=0.5u l=34u b=0
xmnr rsink enhi VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr vrep enhi VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpr1 rep1 enhi VDDA VDDA sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pre-pull of the header gate to about one VSG under VDDA
* The follower only sinks, so it stops near the header's threshold and leaves the ramp to rss.
xmf VSS vrep hgate VDDA sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* gate pulled to VSS once the header leaves saturation
* The detector conducts once VDDA_SW stands a threshold above the header gate, at the end of the
* ramp, and the pull-down then skips the slow tail of rss. The trip reaches the pull-down through
* cck, because a loop closed at dc left the operating point unsolved at fast.
xmc trip hgate VDDA_SW VDDA sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 200 kohm, trips at a few uA
xrtrip trip VSS VSS rppd w=0.5u l=340u b=0
xmtc trip enlo VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 0.2 pF and 200 kohm hold the pull-down on for about 40 ns
xcck trip fin cap_cmim w=12u l=12u
xrfin fin VSS VSS rppd w=0.5u l=340u b=0
xmfin hgate fin VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* header
* 2 mm of hv pmos, about 3 ohm on, keeps the drop near 50 mV at 17 mA with 2.25 V of gate drive
xmph VDDA_SW hgate VDDA VDDA sg13_hv_pmos w=2000u l=0.4u ng=200 as=383p ad=380p ps=2097u pd=2076u

* rail pull-down while disabled
xmpd VDDA_SW enlo VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends power_switch
