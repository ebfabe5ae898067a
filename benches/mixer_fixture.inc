* I mixer as the macro holds it, with its IF load

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include $ROOT/benches/bias.inc

* mixer fed at the LNA output's net, the deck's source beside it
xmixi lnaout loip loin ifp ifn vrf vloi ibmixi vdda 0 mixer
cwloip loip 0 15f
cwloin loin 0 15f

.include $ROOT/benches/if_load.inc
