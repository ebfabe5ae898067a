* Double-balanced Gilbert mixer

.subckt mixer RF LOP LON IFP IFN VRF VLO IB VDD VSS

* tail mirror from 200 uA of IB
* 20 um fingers in both, so the ratio holds at 10 and each mixer extracts to 11 MOS
xmt0 IB IB VSS VSS sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* wide for about 0.17 V of overdrive, and the tail sits at 0.30 V at typ
xmt1 tail IB VSS VSS sg13_lv_nmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u

* RF coupling and pair bias
xcrf RF rfbase cap_cmim w=26u l=26u
xrbp VRF rfbase VSS rppd w=1u l=2.9u b=0
xrbn VRF refbase VSS rppd w=1u l=2.9u b=0
xcref refbase VSS cap_cmim w=37u l=37u

* RF pair
* 1 mA a side, near peak fT, npn13G2 fT table
xqrp comp rfbase emp VSS npn13G2 Nx=1
xqrn comn refbase emn VSS npn13G2 Nx=1
xrep emp tail VSS rppd w=6u l=0.885u b=0
xren emn tail VSS rppd w=6u l=0.885u b=0

* LO coupling and 50 ohm termination
xclp LOP lobp cap_cmim w=37u l=37u
xcln LON lobn cap_cmim w=37u l=37u
xrtp lobp VLO VSS rppd w=6u l=0.885u b=0
xrtn lobn VLO VSS rppd w=6u l=0.885u b=0

* switching quad
xq1 IFP lobp comp VSS npn13G2 Nx=1
xq2 IFN lobn comp VSS npn13G2 Nx=1
xq3 IFN lobp comn VSS npn13G2 Nx=1
xq4 IFP lobn comn VSS npn13G2 Nx=1

* loads, each two 1 um fingers interleaved with the other side's as drawn
xrlp1 VDD IFP VSS rppd w=1u l=4.35u b=0
xrln1 VDD IFN VSS rppd w=1u l=4.35u b=0
xrlp2 VDD IFP VSS rppd w=1u l=4.35u b=0
xrln2 VDD IFN VSS rppd w=1u l=4.35u b=0
.ends mixer
