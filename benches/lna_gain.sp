* LNA gain into both mixers, LO static

.include $ROOT/ip/bias.spice
.include $ROOT/ip/lna.spice
.include $ROOT/ip/mixer.spice
.include $ROOT/benches/lna_fixture.inc

* bias outputs of the IF path into their usual loads
rbuf ibbuf 0 1k
rdac ibdac 0 1k

* 50 ohm source
vsource source 0 dc 0 ac 1
rsource source rfin 50

.control
save lnaout
op
ac lin 71 3e9 10e9

* gain referred to the incident wave, half the source EMF
let gain_db = db(v(lnaout)/0.5)
let gain_min = vecmin(gain_db)
let gain_max = vecmax(gain_db)
echo gain_max_db = $&gain_max
echo gain_min_db = $&gain_min
.endc
.end
