* Bias block fed as in the macro

.include $ROOT/benches/ibias.inc
xbias ibias vdda 0 vcas vrf vloi vloq iblna ibmixi ibmixq ibbuf ibdac bias
