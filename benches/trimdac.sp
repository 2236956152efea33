* girt trimdac: static threshold of each of the 128 codes, clk high
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

vclk clk_drive 0 {vdd}
vinp inp_drive 0 0.6
vinn inn_drive 0 0.6

* Every threshold takes several operating points. Nodesets at the first one let each of them converge
* in a few dozen Newton iterations, where gmin stepping from scratch takes some 160. The points found
* are the same to about 1e-10 V.
.include benches/nodesets.cir

.control
option noopiter
save v(xdut.x) v(xdut.y) v(vdd) v(xdut.pp) v(xdut.pn) v(xdut.vbn) v(xdut.vbp) v(ibias) v(outp) v(outn)
op
foreach net x y pp pn vbn vbp
  let start = v(xdut.$net)
  alterparam girt_start_$net = $&start
end
foreach net ibias outp outn
  let start = v($net)
  alterparam girt_start_$net = $&start
end
reset
op
let supply = v(vdd)
set supply = $&supply

* results stay in one plot, each op plot is dropped once read
setplot new
set home = $curplot
let threshold = vector(128)
let guess = -30m
let code = 0
while code < 128

  * code pins
  let k = 0
  while k < 7
    let level = (floor(code / 2^k) % 2) * $supply
    alter vtrim$&k dc = $&level
    let k = k + 1
  end

  * secant search for x = y, from a guess one step past the last code's threshold
  let v0 = guess
  let v1 = guess + 0.5m
  let vin = v0
  alter vinp dc = 0.6 + vin / 2
  alter vinn dc = 0.6 - vin / 2
  op
  let error = v(xdut.x) - v(xdut.y)
  set error = $&error
  destroy $curplot
  setplot $home
  let e0 = $error
  let iteration = 0
  while iteration < 6
    let vin = v1
    alter vinp dc = 0.6 + vin / 2
    alter vinn dc = 0.6 - vin / 2
    op
    let error = v(xdut.x) - v(xdut.y)
    set error = $&error
    destroy $curplot
    setplot $home
    let e1 = $error
    if abs(e1) < 2u
      break
    end
    let v2 = v1 - e1 * (v1 - v0) / (e1 - e0)
    let v0 = v1
    let e0 = e1
    let v1 = v2
    let iteration = iteration + 1
  end
  let threshold[code] = v1
  let guess = v1
  if code > 0
    let guess = 2 * v1 - threshold[code - 1]
  end
  let code = code + 1
end

* steps and spans
let steps = abs(threshold[1,127] - threshold[0,126])
let step_max_mv = 1e3 * vecmax(steps)
let step_min_mv = 1e3 * vecmin(steps)
let span_low_mv = 1e3 * (threshold[64] - threshold[0])
let span_high_mv = 1e3 * (threshold[127] - threshold[64])
let threshold_mid_mv = 1e3 * threshold[64]
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "threshold_mid_mv = $&threshold_mid_mv"
.endc
.end
