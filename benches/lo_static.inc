* LO pins at rest

* each pin terminated by its 50 ohm source at 0 V, so the quads sit balanced
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50
