* girt noise: .noise at x-y with clk high and at the balanced point with clk low, referred to the input
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* Newton starts the clk-low point from the track-phase operating point, which the control section
* measures first. The bias input, the nets at the girt level and the outputs are set as well as x and y,
* because a plain Newton start that fails falls back to gmin stepping, and that lands on a latched
* solution (seen at ss_cold and ss_hot with x and y alone, and at ss_cold without the outputs).
.param clk_level={vdd}
.include benches/nodesets.cir

* the 100 ohm sources are noiseless, so the figure is the comparator's own
vclk clk_drive 0 {clk_level}
vinp inp_drive 0 dc 0.6 ac 0.5
vinn inn_drive 0 dc 0.6 ac 0.5 180

.control
set limit_mv = 5

* Every analysis must open a plot of its own. One that fails leaves the last plot current,
* and its vectors would be read as this phase's, so the run stops instead.

* track phase, clk high
set before = $curplot
op
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the clk-high operating point failed, so no vn_mv"
  quit 1
end

* each start takes effect at the reset below
foreach net x y pp pn vbn vbp
  let start = v(xdut.$net)
  alterparam girt_start_$net = $&start
end
foreach net ibias outp outn
  let start = v($net)
  alterparam girt_start_$net = $&start
end

set before = $curplot
ac dec 20 1k 100G
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the clk-high ac analysis failed, so no vn_mv"
  quit 1
end
let gain = abs(v(xdut.x) - v(xdut.y))
let gain_track = gain[0]
set gain_track = $&gain_track
echo "gain_track = $gain_track"

set before = $curplot
noise v(xdut.x, xdut.y) vinp dec 20 1k 100G
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the clk-high noise analysis failed, so no vn_mv"
  quit 1
end
let vt_mv = 1e3 * onoise_total
set vt_mv = $&vt_mv
echo "vt_mv = $vt_mv"

* regeneration phase, clk low
alterparam clk_level = 0
reset

set before = $curplot
op
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the clk-low operating point failed, so no vn_mv"
  quit 1
end
let regen_imbalance_mv = 1e3 * abs(v(xdut.x) - v(xdut.y))
set regen_imbalance_mv = $&regen_imbalance_mv
echo "regen_imbalance_mv = $regen_imbalance_mv"
if regen_imbalance_mv gt $limit_mv
  echo "Error: noise bench: the clk-low operating point lies $regen_imbalance_mv mV from balance, over $limit_mv mV, so it is not the balanced point (Newton may have latched) and there is no vn_mv"
  quit 1
end

set before = $curplot
ac dec 20 1k 100G
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the clk-low ac analysis failed, so no vn_mv"
  quit 1
end
let gain = abs(v(xdut.x) - v(xdut.y))
let gain_regen = gain[0]
set gain_regen = $&gain_regen
echo "gain_regen = $gain_regen"

set before = $curplot
noise v(xdut.x, xdut.y) vinp dec 20 1k 100G
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the clk-low noise analysis failed, so no vn_mv"
  quit 1
end
let vr_mv = 1e3 * onoise_total
set vr_mv = $&vr_mv
echo "vr_mv = $vr_mv"

* ac and noise each solve the operating point again, so check that it stayed balanced
set before = $curplot
op
strcmp stale $curplot $before
if $stale = 0
  echo "Error: noise bench: the second clk-low operating point failed, so no vn_mv"
  quit 1
end
let imbalance_after_mv = 1e3 * abs(v(xdut.x) - v(xdut.y))
if imbalance_after_mv gt $limit_mv
  echo "Error: noise bench: the clk-low operating point moved to $&imbalance_after_mv mV from balance, over $limit_mv mV, so there is no vn_mv"
  quit 1
end

* A comparator with no gain in either phase has no input-referred figure.
if $gain_track le 0 or $gain_regen le 0
  echo "Error: noise bench: a gain to x-y is zero (track $gain_track, regeneration $gain_regen), so no vn_mv"
  quit 1
end

* both parts referred through the sum of the gains
let vn_track_mv = $vt_mv / $gain_track
let vn_rss_mv = sqrt($vt_mv ^ 2 + $vr_mv ^ 2) / ($gain_track + $gain_regen)
let vn_mv = ($vt_mv + $vr_mv) / ($gain_track + $gain_regen)
echo "vn_track_mv = $&vn_track_mv"
echo "vn_rss_mv = $&vn_rss_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
