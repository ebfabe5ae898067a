* StrongARM comparator
.subckt comparator INP INN CLK OUT VDD VSS

* input low-pass, 0.6 ns
* keeps LO ripple on the IF nodes from being sampled at one phase
* 1.3 pF against the input pair overlap keeps kickback small, and 0.6 ns lets most of it
* decay before the next decision
xrfp INP inpf VSS rppd w=1u l=1.6u b=0
xrfn INN innf VSS rppd w=1u l=1.6u b=0
xcfp inpf VSS cap_cmim w=29u l=29u
xcfn innf VSS cap_cmim w=29u l=29u

* clock complement
xmckp clkb CLK VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmckn clkb CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail and input pair
* pmos pair takes the low input common mode at slow
* the kit draws L with a fixed 3 nm sigma, which set the offset at short L, so the pair
* runs at L of 1.5 um and 144 um2 a device; a narrow tail keeps its overdrive low
xmt tail clkb VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xm1 x1 inpf tail VDD sg13_hv_pmos w=96u l=1.5u ng=16 as=18.36p ad=16.32p ps=114.1u pd=101.4u
xm2 x2 innf tail VDD sg13_hv_pmos w=96u l=1.5u ng=16 as=18.36p ad=16.32p ps=114.1u pd=101.4u

* regenerative latch
xm3 o1 o2 x1 VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xm4 o2 o1 x2 VDD sg13_hv_pmos w=8u l=0.4u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xm5 o1 o2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 o2 o1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to ground while CLK is low
xmr1 o1 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 o2 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3 x1 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4 x2 clkb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NOR latch holds the decision through reset
xmsa qa o1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsb q qb qa VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsc q o1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsd q qb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmse qc o2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsf qb q qc VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsg qb o2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsh qb q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver
xmop OUT qb VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmon OUT qb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator
