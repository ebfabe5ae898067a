* Input match of the whole macro, LO static

.include $ROOT/benches/rx_static.inc
.include $ROOT/benches/lo_static.inc

* 50 ohm port
vport port 0 dc 0 ac 1
rport port rfin 50

.control
save rfin
ac lin 71 3e9 10e9

* reflection against the incident wave, half the port EMF
let s11 = 2*v(rfin) - 1
let s11_db = db(s11)
let s11_max = vecmax(s11_db)
echo s11_max_db = $&s11_max

* write the curve for the datasheet
wrdata s11.txt s11_db
.endc
.end
