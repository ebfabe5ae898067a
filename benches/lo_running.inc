* LO running from 50 ohm sources

* lo_amp peak open circuit at f_lo, both given by the deck, Q in quadrature
vloip loip_src 0 sin(0 {lo_amp} {f_lo} 0 0 0)
vloin loin_src 0 sin(0 {lo_amp} {f_lo} 0 0 180)
vloqp loqp_src 0 sin(0 {lo_amp} {f_lo} 0 0 90)
vloqn loqn_src 0 sin(0 {lo_amp} {f_lo} 0 0 270)
rloip loip_src loip 50
rloin loin_src loin 50
rloqp loqp_src loqp 50
rloqn loqn_src loqn 50
