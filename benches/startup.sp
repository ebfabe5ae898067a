* Bias start-up after either supply order

.param t_en=40n f_lo=2.9e9 lo_amp=0.6
.param t_a=0 t_d=0
* each rail ramps over 10 ns from its own start time; both at 0 is the reference run
vdda vdda 0 pwl(0 0 {t_a} 0 {t_a+10n} {vdd})
vddd vddd 0 pwl(0 0 {t_d} 0 {t_d+10n} {vddd})
vrf rf_src 0 0
.include $ROOT/benches/rx_harness.inc

.control
* Restore the default trtol, which XSPICE lowers to 1 because of the bridges.
set xtrtol=7
set ratio_min = 10

* Keep the step limit off a whole fraction of the LO period, because a grid
* locked to the LO aliases the quad's switching harmonics into its self-heating.
let tmax = 1/(12.37*2.9e9)

* reference, both rails up together
alterparam t_a = 0
alterparam t_d = 0
reset
save v(xrx.vdda_sw) v(xrx.xlna.xamp.coll) v(xrx.ifp) v(xrx.ifn) v(xrx.ifqp) v(xrx.ifqn) v(xrx.xbuf.col)
tran 5p 100n 0 $&tmax
let drop_lna = v(xrx.vdda_sw) - v(xrx.xlna.xamp.coll)
let drop_mixi = v(xrx.vdda_sw) - 0.5*(v(xrx.ifp) + v(xrx.ifn))
let drop_mixq = v(xrx.vdda_sw) - 0.5*(v(xrx.ifqp) + v(xrx.ifqn))
let drop_buf = v(xrx.vdda_sw) - v(xrx.xbuf.col)
meas tran ref_lna avg drop_lna from=90n to=100n
meas tran ref_mixi avg drop_mixi from=90n to=100n
meas tran ref_mixq avg drop_mixq from=90n to=100n
meas tran ref_buf avg drop_buf from=90n to=100n
let reference = vector(4)
let reference[0] = ref_lna
let reference[1] = ref_mixi
let reference[2] = ref_mixq
let reference[3] = ref_buf
set reference_plot = $curplot

* VDDA first, then VDDD first
foreach order a_first d_first
  strcmp is_a $order a_first
  if $is_a = 0
    alterparam t_a = 0
    alterparam t_d = 20n
  else
    alterparam t_a = 20n
    alterparam t_d = 0
  end
  reset
  save v(xrx.vdda_sw) v(xrx.xlna.xamp.coll) v(xrx.ifp) v(xrx.ifn) v(xrx.ifqp) v(xrx.ifqn) v(xrx.xbuf.col)
  tran 5p 100n 0 $&tmax
  meas tran rail_before max v(xrx.vdda_sw) from=0 to=40n
  echo $order: VDDA_SW before enable peaks at $&rail_before V
  let drop_lna = v(xrx.vdda_sw) - v(xrx.xlna.xamp.coll)
  let drop_mixi = v(xrx.vdda_sw) - 0.5*(v(xrx.ifp) + v(xrx.ifn))
  let drop_mixq = v(xrx.vdda_sw) - 0.5*(v(xrx.ifqp) + v(xrx.ifqn))
  let drop_buf = v(xrx.vdda_sw) - v(xrx.xbuf.col)
  meas tran lna avg drop_lna from=90n to=100n
  meas tran mixi avg drop_mixi from=90n to=100n
  meas tran mixq avg drop_mixq from=90n to=100n
  meas tran buf avg drop_buf from=90n to=100n
  let ratio = vector(4)
  let ratio[0] = lna/{$reference_plot}.reference[0]
  let ratio[1] = mixi/{$reference_plot}.reference[1]
  let ratio[2] = mixq/{$reference_plot}.reference[2]
  let ratio[3] = buf/{$reference_plot}.reference[3]
  let least = vecmin(ratio)
  echo $order: bias ratios LNA, I mixer, Q mixer, buffer $&ratio
  if least < $ratio_min
    set ratio_min = $&least
  end
end
echo bias_ratio_min = $ratio_min
.endc
.end
