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

* block currents, 100 uA to the LNA, 200 uA to each mixer, 300 uA to the
* buffer and 68 uA (20 DAC units) for the DAC, sourced from the switched rail
xmp1 IBLNA pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp2 IBMIXI pdiode VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmp3 IBMIXQ pdiode VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* the buffer takes 300 uA, so its wide sink gates charge within a few ns of the rail
xmp4 IBBUF pdiode VDD VDD sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmp5 IBDAC pdiode VDD VDD sg13_hv_pmos w=13.6u l=1u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u

* cascode base, 0.78 of the rail
* The share sits above 0.75 because Q2 otherwise read 1.42 V while its collector current built up
* on wake-up. 31 kohm, 80 uA, and the MIM split in the ratio of the divider so that VCAS follows
* the rail ramp without the lag of a 5.4 kohm source.
xrc1 VDD VCAS VSS rppd w=0.5u l=13.2u b=0
xrc2 VCAS VSS VSS rppd w=0.5u l=46.8u b=0
xcct VDD VCAS cap_cmim w=19u l=19u
xcc VCAS VSS cap_cmim w=10u l=10u

* RF-pair bases, 0.9 of the rail less one VBE
* A follower drives the mixers' bias networks, because the plain divider took 12 ns to charge them.
* At 0.82 of the rail the tail's drain sat at 0.07 V at ss, 2.25 V and 0 C, in triode at 1.2 mA.
* 42 kohm, 60 uA, because the tap feeds one base
xrr1 VDD rftap VSS rppd w=0.5u l=7.5u b=0
xrr2 rftap VSS VSS rppd w=0.5u l=75u b=0
* The MIM holds the follower's base at RF, because 3.6 kohm behind it would make the follower's
* output inductive in band. Its 1 ns lag on the ramp keeps VRF from running ahead of the LO bases.
* Without it the RF pair's base-collector junction reached 0.64 V forward at ss, 2.75 V and 0 C,
* against 0.59 V with it.
xcrt rftap VSS cap_cmim w=14u l=14u
xqrf VDD rftap VRF VSS npn13G2 Nx=1
* 100 uA sink
xmn4 VRF IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xcr VRF VSS cap_cmim w=10u l=10u

* LO bases, about 0.7 V under the rail
* The drop carries the current of a replica of one RF-pair half, with its base on VRF and its
* tail on the mixer's own mirror gate, so it tracks the IF nodes' drop over process and through the
* whole wake-up ramp, including the VRF ramp that holds the tails back at slow. A quad then sees
* about one VBE and the LO swing. A drop mirrored from the mixers' reference led the tails at slow
* and put 1.5 V across the quads, and one that lagged them saturated the quads at fast.
* 690 ohm, 4 um wide, at 0.9 mA by the tail ratio (1.0 mA at typ), so the LO bases follow
* within about 2.4 ns
xrlo VDD VLOI VSS rppd w=4u l=10.35u b=0
xrlq VDD VLOQ VSS rppd w=4u l=10.35u b=0
* diode in place of the quad, so the replica pair sees the mixer pair's collector-emitter voltage
xqdi VLOI VLOI rcoli VSS npn13G2 Nx=1
xqdq VLOQ VLOQ rcolq VSS npn13G2 Nx=1
* one RF-pair device with the mixer's degeneration
xqri rcoli VRF remi VSS npn13G2 Nx=1
xqrq rcolq VRF remq VSS npn13G2 Nx=1
xrei remi rtaili VSS rppd w=6u l=0.885u b=0
xreq remq rtailq VSS rppd w=6u l=0.885u b=0
* 0.45 of the mixer's 200 um tail, on its gate
xmti rtaili IBMIXI VSS VSS sg13_lv_nmos w=90u l=0.5u ng=4 as=23.85p ad=17.1p ps=137.12u pd=91.52u
xmtq rtailq IBMIXQ VSS VSS sg13_lv_nmos w=90u l=0.5u ng=4 as=23.85p ad=17.1p ps=137.12u pd=91.52u
.ends bias
