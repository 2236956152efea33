* sg13_lv threshold and gm/Id against channel length, W = 10 um, |VDS| = 0.6 V
vdrain_n drain_n 0 0.6
vgate_n gate_n 0 0.6
vdrain_p drain_p 0 -0.6
vgate_p gate_p 0 -0.6
.param length=0.13u
xnmos drain_n gate_n 0 0 sg13_lv_nmos w=10u l={length}
xpmos drain_p gate_p 0 0 sg13_lv_pmos w=10u l={length}

* VT at 100 nA per square, gm/Id and VGS at 2 uA per square
.control
setplot new
set home = $curplot
foreach nanometres 130 200 300 500 1000 2000 5000
  let metres = $nanometres * 1e-9
  let squares = 10e-6 / metres
  let threshold_current = 1e-7 * squares
  let bias_current = 2e-6 * squares
  set threshold_current = $&threshold_current
  set bias_current = $&bias_current
  alterparam length = $&metres
  reset

  dc vgate_n 0 1.2 2m
  let id = -i(vdrain_n)
  let gm_id = deriv(id) / id
  meas dc vtn_l$nanometres when id=$threshold_current
  meas dc gm_id_n_l$nanometres find gm_id when id=$bias_current
  destroy $curplot
  setplot $home

  dc vgate_p 0 -1.2 -2m
  let id = i(vdrain_p)
  let gm_id = abs(deriv(id) / id)
  meas dc vtp_l$nanometres when id=$threshold_current
  meas dc gm_id_p_l$nanometres find gm_id when id=$bias_current
  destroy $curplot
  setplot $home
end
.endc
.end
