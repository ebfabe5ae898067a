* LNA gain into both mixers, LO static

* rail and the bias block
vsupply vdd 0 {vdd}
vibsup ibsup 0 5
iibias ibsup ibias 100u
ribias ibsup ibias 1meg
xbias ibias vdd 0 vcas vrf vloi vloq ib_lna ib_i ib_q ib_buf ib_dac bias
rbuf ib_buf 0 1k
rdac ib_dac 0 1k

* 50 ohm source with 30 fF of wire at the pin
vsource source 0 dc 0 ac 1
rsource source rfin 50
cwire rfin 0 30f

* device under test, the level above the two drawn cells
.include $ROOT/ip/lna.spice
xlna rfin lnaout vcas ib_lna vdd 0 lna

* both mixers as the load, and the estimated wire to them
.include $ROOT/ip/mixer.spice
.include $ROOT/ip/bias.spice
cwlna lnaout 0 40f
xmixer_i lnaout loip loin ifip ifin vrf vloi ib_i vdd 0 mixer
xmixer_q lnaout loqp loqn ifqp ifqn vrf vloq ib_q vdd 0 mixer

* static LO: each pin terminated by its 50 ohm source at 0 V
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50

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
