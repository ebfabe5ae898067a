* LNA amplifier: shunt-feedback cascode core, follower and bias

.subckt lna_amp RFIN base OUT VCAS IB VDD VSS

* bias mirror from IB
xmn0 IB IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 pgate IB VSS VSS sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmp0 pgate pgate VDD VDD sg13_hv_pmos w=24u l=0.6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* 10 percent wider than xmp0 to make up the Q1 to replica ratio lost to high injection
xmp1 rep pgate VDD VDD sg13_hv_pmos w=26.4u l=0.6u ng=2 as=8.976p ad=5.016p ps=54.16u pd=27.16u

* replica of Q1 at one tenth of its area
xqr rep rep VSS VSS npn13G2 Nx=1
xcr rep VSS cap_cmim w=20u l=20u
xrb rep base VSS rppd w=1u l=3.58u b=0

* input coupling, 18 ohm at 3 GHz
xcin RFIN base cap_cmim w=45u l=45u

* cascode core, one instance an emitter as drawn
* 0.4 mA per emitter, near 290 GHz and low base resistance, npn13G2 fT table
xq1_0 emit2 base VSS VSS npn13G2 Nx=1
xq1_1 emit2 base VSS VSS npn13G2 Nx=1
xq1_2 emit2 base VSS VSS npn13G2 Nx=1
xq1_3 emit2 base VSS VSS npn13G2 Nx=1
xq1_4 emit2 base VSS VSS npn13G2 Nx=1
xq1_5 emit2 base VSS VSS npn13G2 Nx=1
xq1_6 emit2 base VSS VSS npn13G2 Nx=1
xq1_7 emit2 base VSS VSS npn13G2 Nx=1
xq1_8 emit2 base VSS VSS npn13G2 Nx=1
xq1_9 emit2 base VSS VSS npn13G2 Nx=1
xq2_0 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_1 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_2 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_3 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_4 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_5 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_6 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_7 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_8 coll VCAS emit2 VSS npn13G2 Nx=1
xq2_9 coll VCAS emit2 VSS npn13G2 Nx=1
xrc VDD coll VSS rppd w=10u l=2.2u b=0

* output follower and its sink
* 0.5 mA per emitter, npn13G2 fT table
xq3_0 VDD coll OUT VSS npn13G2 Nx=1
xq3_1 VDD coll OUT VSS npn13G2 Nx=1
xmn2 OUT IB VSS VSS sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
.ends lna_amp
