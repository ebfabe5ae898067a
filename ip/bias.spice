* Bias currents and references
.subckt bias IBIAS VDD VSS VCAS VRF VLOI VLOQ IBLNA IBMIXI IBMIXQ IBBUF IBDAC

* reference input
* IBIAS sinks to VSS through its own diode in every mode, so it never counts as VDDA current
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* pmos master on the switched rail
* L of 2 um on the matched nmos mirrors; the pmos run near 5 uA/um, moderate inversion in
* the hv pmos gm/ID table, with a 0.5 ns gate time constant at 100 uA
xmn1 pdiode IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp0 pdiode pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* block currents, 100 uA to the LNA, 200 uA to each mixer and to the LO reference, 300 uA to the
* buffer and 68 uA (20 DAC units) for the DAC, sourced from the switched rail
xmp1 IBLNA pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp2 IBMIXI pdiode VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmp3 IBMIXQ pdiode VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* the buffer takes 300 uA, so its wide sink gates charge within a few ns of the rail
xmp4 IBBUF pdiode VDD VDD sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmp5 IBDAC pdiode VDD VDD sg13_hv_pmos w=13.6u l=1u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u

* cascode base, 0.78 of the rail
* 1.5 kohm source into one npn base settles in well under 1 ns. The share sits above 0.75 because
* Q2 otherwise read 1.42 V while its collector current built up on wake-up.
xrc1 VDD VCAS VSS rppd w=1u l=6.6u b=0
xrc2 VCAS VSS VSS rppd w=1u l=23.4u b=0
xcc VCAS VSS cap_cmim w=10u l=10u

* RF-pair bases, 0.9 of the rail less one VBE
* A follower drives the mixers' bias networks, because the plain divider took 12 ns to charge them.
* At 0.82 of the rail the tail's drain sat at 0.07 V at ss, 2.25 V and 0 C, in triode at 1.2 mA.
xrr1 VDD rftap VSS rppd w=1u l=3.0u b=0
xrr2 rftap VSS VSS rppd w=1u l=30u b=0
xqrf VDD rftap VRF VSS npn13G2 Nx=1
xmn4 VRF IBIAS VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xcr VRF VSS cap_cmim w=10u l=10u

* LO bases, 0.6 V under the rail once the mixers carry their current
* The drop is a load-type rppd carrying a copy of the mixers' own reference, so it tracks the
* IF nodes' drop over process and over the wake-up ramp. A fixed drop cannot do both: 0.36 V kept
* the idle quads under 1.4 V on the ramp but forward-biased their base-collector junctions by
* 0.66 V at the LO crest at fast, and 0.6 V from a lone pmos diode put 1.54 V across them at ss,
* 2.75 V and 0 C while the RF pair turned on.
* 500 ohm at 1.2 mA, 4 um wide, so the LO bases follow within 1.5 ns
xrlo VDD VLOI VSS rppd w=4u l=7.7u b=0
xrlq VDD VLOQ VSS rppd w=4u l=7.7u b=0
* 200 uA from the same pmos master and at the same size as each mixer's reference, so the
* drop builds with the mixers' tail current on wake-up
xmp6 lodiode pdiode VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* L of 1 um, so the gates charge about as fast as the mixer's lv tail mirror on the ramp
* At 2 um the diode sat at 1.2 V at fast and its gates came up about 10 ns after the tails,
* which left the quads' base-collector junctions 0.64 V forward at the LO crest at fast. Both LO
* bases of a mixer share one VLO node, so a mirror error only shifts their common mode and these
* devices need no matching length. At ss, 2.75 V and 0 C the drop leads the tails instead, and the
* quads read 1.47 V on wake-up (1.22 V at 2 um), so a longer L trades fast saturation for that margin.
xmn5 lodiode lodiode VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* 1.2 mA each, six times the diode
xmn2 VLOI lodiode VSS VSS sg13_hv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u
xmn3 VLOQ lodiode VSS VSS sg13_hv_nmos w=120u l=1u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u
.ends bias
