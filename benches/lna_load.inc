* LNA output loaded as in the macro

* both mixers through the estimated wire
cwlna lnaout 0 40f
xmixi lnaout loip loin ifp ifn vrf vloi ibmixi vdda 0 mixer
xmixq lnaout loqp loqn ifqp ifqn vrf vloq ibmixq vdda 0 mixer

* Q outputs on their stand-ins and wires
xcqp ifqp 0 cap_cmim w=5u l=5u
xcqn ifqn 0 cap_cmim w=5u l=5u
cwifqp ifqp 0 15f
cwifqn ifqn 0 15f
