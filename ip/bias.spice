* Bias currents and references
.subckt bias IBIAS VDD VSS VCAS VRF VLOI VLOQ IBLNA IBMIXI IBMIXQ IBBUF IBDAC

* reference input
* IBIAS sinks to VSS through its own diode in every mode, so it never counts as VDDA current
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* pmos master on the switched rail
* L of 2 um on the nmos mirrors for matching; the pmos run near 5 uA/um, moderate inversion in
* the hv pmos gm/ID table, with a 0.5 ns gate time constant at 100 uA
xmn1 pdiode IBIAS VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmp0 pdiode pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* block currents, 100 uA each and 68 uA (20 DAC units) for the DAC, sourced from the switched rail
xmp1 IBLNA pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp2 IBMIXI pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp3 IBMIXQ pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp4 IBBUF pdiode VDD VDD sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmp5 IBDAC pdiode VDD VDD sg13_hv_pmos w=13.6u l=1u ng=2 as=4.624p ad=2.584p ps=28.56u pd=14.36u

* cascode base, 0.75 of the rail
* 1.5 kohm source into one npn base settles in well under 1 ns
xrc1 VDD VCAS VSS rppd w=1u l=7.5u b=0
xrc2 VCAS VSS VSS rppd w=1u l=22.5u b=0
xcc VCAS VSS cap_cmim w=10u l=10u

* RF-pair bases, half the rail
* A follower drives the mixers' bias networks, because the plain divider took 12 ns to charge them.
xrr1 VDD rftap VSS rppd w=1u l=6.5u b=0
xrr2 rftap VSS VSS rppd w=1u l=30u b=0
xqrf VDD rftap VRF VSS npn13G2 Nx=1
xmn4 VRF IBIAS VSS VSS sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xcr VRF VSS cap_cmim w=10u l=10u

* LO bases, 0.5 to 0.6 V under the rail
* A diode-connected lv pmos at 600 uA (6 uA/um, lv pmos gm/ID table) sets the drop and pulls
* up hard when the rail ramps, so the LO coupling behind the terminations follows within 2 ns;
* 2 kohm had taken 16 ns. The wide pmos keeps the drop small, because an unbiased quad sees the
* drop plus one VBE while the rail ramps.
xmplo VLOI VLOI VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xmplq VLOQ VLOQ VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xmn2 VLOI IBIAS VSS VSS sg13_hv_nmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
xmn3 VLOQ IBIAS VSS VSS sg13_hv_nmos w=60u l=2u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
.ends bias
