* Shunt-feedback cascode LNA

.subckt lna_amp RFIN base OUT VCAS IB VDD VSS

* bias mirror from IB
xmn0 IB IB VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1 pgate IB VSS VSS sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmp0 pgate pgate VDD VDD sg13_hv_pmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
* 10 percent wider than xmp0 to make up the Q1 to replica ratio lost to high injection
xmp1 rep pgate VDD VDD sg13_hv_pmos w=26.4u l=0.6u ng=4 as=6.996p ad=5.016p ps=41.72u pd=27.92u

* replica of Q1 at one tenth of its area
xqr rep rep VSS VSS npn13G2 Nx=1
xcr rep VSS cap_cmim w=20u l=20u
xrb rep base VSS rppd w=1u l=3.58u b=0

* input coupling, 18 ohm at 3 GHz
xcin RFIN base cap_cmim w=45u l=45u

* cascode core
* 0.4 mA per emitter, near 290 GHz and low base resistance, npn13G2 fT table
xq1 emit2 base VSS VSS npn13G2 Nx=10
xq2 coll VCAS emit2 VSS npn13G2 Nx=10
xrc VDD coll VSS rppd w=10u l=2.2u b=0

* output follower and its sink
* 0.5 mA per emitter, npn13G2 fT table
xq3 VDD coll OUT VSS npn13G2 Nx=2
xmn2 OUT IB VSS VSS sg13_hv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
.ends lna_amp

* Feedback network
* The network is a subcircuit of its own so that the stability testbench can break the loop at OUT.
.subckt lna_feedback OUT base VSS
xrf OUT fb VSS rppd w=2u l=2.0u b=0
xcf fb base cap_cmim w=36u l=36u
.ends lna_feedback

.subckt lna RFIN OUT VCAS IB VDD VSS
xamp RFIN base OUT VCAS IB VDD VSS lna_amp
xfeedback OUT base VSS lna_feedback
.ends lna
