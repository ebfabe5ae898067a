* StrongARM comparator
.subckt comparator INP INN CLK OUT VDD VSS

* input low-pass, 0.6 ns from the cmim alone
* keeps LO ripple on the IF nodes from being sampled at one phase
* 1.3 pF against the input pair overlap keeps kickback small, and the pole lets most of it
* decay before the next decision; the pair's gate adds to it while the comparator evaluates
xrfp INP inpf VSS rppd w=1u l=1.6u b=0
xrfn INN innf VSS rppd w=1u l=1.6u b=0
xcfp inpf VSS cap_cmim w=29u l=29u
xcfn innf VSS cap_cmim w=29u l=29u

* clock complement
xmckp clkb CLK VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmckn clkb CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail and input pair
* pmos pair takes the low input common mode at slow
* Each side is 16 devices, each with its own draw as the layout draws them, because the kit draws
* each device's L with a fixed 3 nm sigma whatever its width. 192 um2 a side at a low overdrive
* also divides the latch's mismatch by the pair's gain.
* L is 0.75 um and the tail 18 um for the decision time at slow, where the pair's source sits
* about 0.3 V under the rail and the tail conducts as a resistor. At 1.5 um and 12 um the
* decision reached DEC 4.35 ns after CMP_EN, later than the search takes it. A wider tail cuts
* the pair's gain at fast, where 48 um put the offset sigma at 1.6 mV.
* One 12 um finger a device: the kit's threshold draw scales with the whole gate area whatever
* the finger count, and each drawn finger extracts as a device of its own.
xmt tail clkb VDD VDD sg13_hv_pmos w=18u l=0.4u ng=2 as=6.12p ad=3.06p ps=37.36u pd=18.68u
* trickle into the tail, about 2 uA
* With the clock stopped the tail otherwise floats on leakage, and the macro's static operating
* point failed to converge with the extracted tail device.
xmk tail VSS VDD VDD sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm1a x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1b x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1c x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1d x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1e x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1f x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1g x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1h x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1i x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1j x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1k x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1l x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1m x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1n x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1o x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm1p x1 inpf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2a x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2b x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2c x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2d x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2e x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2f x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2g x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2h x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2i x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2j x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2k x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2l x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2m x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2n x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2o x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm2p x2 innf tail VDD sg13_hv_pmos w=12u l=0.75u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* regenerative latch
* four pmos and two nmos a side, each its own device for the same L draw, at short L for the
* decision time at slow
xm3a o1 o2 x1 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3b o1 o2 x1 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3c o1 o2 x1 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3d o1 o2 x1 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4a o2 o1 x2 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4b o2 o1 x2 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4c o2 o1 x2 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm4d o2 o1 x2 VDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5a o1 o2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5b o1 o2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6a o2 o1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6b o2 o1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to ground while CLK is low
* A switch's threshold reaches the trip point (5 mV moved it 0.17 mV at 1 um), but the x1 and x2
* switches stay at 2 um, because at 1 and 1.5 um the whole macro's operating point failed at typ.
xmr1 o1 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 o2 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3 x1 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4 x2 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* matched inverters
* o1 and o2 drive only these, so their loads do not depend on the held decision. A latch
* gated straight from o1 and o2 moved the next trip point by 0.54 mV.
xmbp1 o1b o1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbn1 o1b o1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp2 o2b o2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbn2 o2b o2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NAND latch holds the decision through reset
* Its devices and the driver are twice the size they need to hold it, because a decision that
* changes the held one passes through three gates here before it reaches ls_down.
xmsa q o2b VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsb q qb VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsc q o2b qa VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsd qa qb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmse qb o1b VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsf qb q VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsg qb o1b qc VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsh qc q VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output driver
xmop OUT qb VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmon OUT qb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends comparator
