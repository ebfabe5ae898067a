* Analog-to-logic level shifter
.subckt ls_down IN OUT VDDD VSS

* inverter on the logic rail
* hv gates take the full analog swing; the wide pmos makes up for 1.08 V of drive at slow
xmp OUT IN VDDD VDDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ls_down
