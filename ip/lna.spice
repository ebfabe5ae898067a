* Shunt-feedback cascode LNA

* The leaves come from ip/lna_amp.spice and ip/lna_feedback.spice, or from their extracted layouts.
.subckt lna RFIN OUT VCAS IB VDD VSS
xamp RFIN base OUT VCAS IB VDD VSS lna_amp
xfeedback OUT base VSS lna_feedback

* loop wires between the two cells, Metal3 at about 0.1 fF/um
* The feedback cell abuts the amplifier's left edge with its pins facing, so OUT and base
* each run about 10 um across the gap.
cwout OUT VSS 1f
cwbase base VSS 1f
.ends lna
