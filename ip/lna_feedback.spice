* LNA feedback network

* The network is a cell of its own so that the stability testbench can break the loop at OUT.
.subckt lna_feedback OUT base VSS
xrf OUT fb VSS rppd w=2u l=2.0u b=0
xcf fb base cap_cmim w=36u l=36u
.ends lna_feedback
