* Mosprism receive front end
.include lna.spice

.subckt mosprism_rx VDDA VDDD VSS RFIN LOIP LOIN LOQP LOQN IBIAS OUTP OUTN
+ HDR_EN CMP_EN HALF T0 T1 T2 T3 T4 T5 DEC

* switched analog rail
xsw hdr_en_buffered VDDA VDDD vdda_sw VSS power_switch
* 10 pF of MIM holds the rail against the LO-rate current steps of the mixers
xcsw1 vdda_sw VSS cap_cmim w=58u l=58u
xcsw2 vdda_sw VSS cap_cmim w=58u l=58u

* bias and references
xbias IBIAS vdda_sw VSS vcas vrf vloi vloq iblna ibmixi ibmixq ibbuf ibdac bias

* signal path
xlna RFIN lnaout vcas iblna vdda_sw VSS lna
xmixi lnaout LOIP LOIN ifp ifn vrf vloi ibmixi vdda_sw VSS mixer
xmixq lnaout LOQP LOQN ifqp ifqn vrf vloq ibmixq vdda_sw VSS mixer
xdac ifp ifn d0 d1 d2 d3 d4 d5 half_buffered ibdac vdda_sw VDDD VSS trim_dac
xbuf ifp ifn OUTP OUTN ibbuf vdda_sw VSS buffer

* Q outputs carry a copy of the buffer input
xcqp ifqp VSS cap_cmim w=5u l=5u
xcqn ifqn VSS cap_cmim w=5u l=5u

* offset comparator and its clock
xcmp OUTP OUTN cmpclk_hv dec_hv vdda_sw VSS comparator
* evaluates through the whole compare cycle, because at slow the decision and both level
* shifters take 2.7 ns, more than the low half of CLK
xbck cmpclk CMP_EN VDDD VSS sg13g2_buf_2
xlsu cmpclk cmpclk_hv VDDD vdda_sw VSS ls_up
xlsd dec_hv dec_n VDDD VSS ls_down
xdeci DEC dec_n VDDD VSS sg13g2_inv_1

* logic drivers
xbhdr hdr_en_buffered HDR_EN VDDD VSS sg13g2_buf_2
xbh half_buffered HALF VDDD VSS sg13g2_buf_2
xb0 d0 T0 VDDD VSS sg13g2_buf_2
xb1 d1 T1 VDDD VSS sg13g2_buf_2
xb2 d2 T2 VDDD VSS sg13g2_buf_2
xb3 d3 T3 VDDD VSS sg13g2_buf_2
xb4 d4 T4 VDDD VSS sg13g2_buf_2
xb5 d5 T5 VDDD VSS sg13g2_buf_2

* estimated wire loads between cells, about 0.1 fF/um
* The floorplan puts the LNA at the RF pin, the I mixer 100 um from the LNA output and the Q mixer
* 300 um from it, with the DAC, buffer and comparator beside the I mixer's IF edge. Wires inside
* the six drawn leaves come from their extracted layouts.
cwlna lnaout VSS 40f
cwifp ifp VSS 25f
cwifn ifn VSS 25f
cwifqp ifqp VSS 15f
cwifqn ifqn VSS 15f
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwrf RFIN VSS 10f
cwloip LOIP VSS 15f
cwloin LOIN VSS 15f
cwloqp LOQP VSS 25f
cwloqn LOQN VSS 25f
cwclk cmpclk_hv VSS 15f
cwdec dec_hv VSS 10f
cwcas vcas VSS 20f
cwvrf vrf VSS 30f
.ends mosprism_rx
