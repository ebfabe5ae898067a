* LNA noise figure in the whole macro, LO static

.include $ROOT/benches/rx_static.inc
.include $ROOT/benches/lo_static.inc

* 50 ohm source held at 290 K at every corner
* The noise figure is defined for a 290 K source, and ngspice would otherwise heat the
* resistor to the corner's temperature and read low.
vport port 0 dc 0 ac 1
rport port rfin 50 temp=16.85

.option sparse

.control
noise v(xrx.lnaout) vport lin 71 3e9 10e9
setplot noise1

* input noise referred to the source EMF, over the noise of a 290 K, 50 ohm source
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max = vecmax(nf)
echo nf_max_db = $&nf_max

* write the curve for the datasheet
wrdata nf.txt nf
.endc
.end
