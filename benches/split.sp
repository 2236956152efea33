* girt split: the gain split between track and regeneration, from a step at the strobe and from .ac
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* clk falls at 100 ps, so the strobe (its midpoint) is at 125 ps. The ac runs take clk_level instead.
vclk clk_drive 0 dc {clk_level} pulse({vdd} 0 100p 50p 50p 2n 4n)

* quiet transient starts
.option noinit

* the clk-low point starts from the track-phase balance, as in the noise bench
.param clk_level={vdd} start_x={vdd/2} start_y={vdd/2} start_pp={vdd/2} start_pn={vdd/2}
+ start_vbn={vdd/2} start_vbp={vdd/2} start_ibias={vdd/2}
.nodeset v(xdut.x)={start_x} v(xdut.y)={start_y} v(xdut.pp)={start_pp} v(xdut.pn)={start_pn}
+ v(xdut.vbn)={start_vbn} v(xdut.vbp)={start_vbp} v(ibias)={start_ibias}

* differential input v1 before the strobe and v2 after it, both set by the control section
* v2 takes over within 1 ps either side of the strobe.
vfirst first 0 dc 0
vsecond second 0 dc 0
vramp ramp 0 pwl(0 0 124p 0 126p 1)
bdiff diff 0 v = v(first) + (v(second) - v(first)) * v(ramp)
binp inp_source 0 v = 0.6 + 0.5 * v(diff)
binn inn_source 0 v = 0.6 - 0.5 * v(diff)
vacp inp_drive inp_source dc 0 ac 0.5
vacn inn_drive inn_source dc 0 ac 0.5 180

.control
save v(xdut.x) v(xdut.y) v(xdut.pp) v(xdut.pn) v(xdut.vbn) v(xdut.vbp) v(ibias)
set limit_mv = 5
set first_mv = 2
set decisive = 0.1
set steps = 10

* As in the noise bench, an analysis that fails opens no plot, so each one checks that it did.

* track phase at zero input, clk high
set before = $curplot
op
strcmp stale $curplot $before
if $stale = 0
  echo "Error: split bench: the clk-high operating point failed, so no flip_ratio"
  quit 1
end
foreach net x y pp pn vbn vbp
  let start = v(xdut.$net)
  alterparam start_$net = $&start
end
let start = v(ibias)
alterparam start_ibias = $&start
set before = $curplot
ac dec 10 1k 1G
strcmp stale $curplot $before
if $stale = 0
  echo "Error: split bench: the clk-high ac analysis failed, so no flip_ratio"
  quit 1
end
let gain = abs(v(xdut.x) - v(xdut.y))
let value = gain[0]
set gain_track = $&value

* The starts also speed up the operating point of every transient below.
reset

* The search runs with v1 of both signs, so the comparator's own offset cancels in the difference
* of the two flip points. Loop state is kept in variables, because a vector made by let belongs
* to the plot that was current and is lost from view when the next transient opens its own.
foreach sign 1 -1
  let value = $sign * $first_mv * 1e-3
  set first = $&value
  alter vfirst dc = $first

  * stage 0: v2 = v1 must decide as v1. stage 1: v2 = -20 v1, doubled up to 150 mV, must decide
  * the other way. stage 2: bisection between the two.
  set stage = 0
  set count = 0
  set trial = $first
  while 1
    alter vsecond dc = $trial
    set before = $curplot
    tran 10p 0.825n
    strcmp stale $curplot $before
    if $stale = 0
      echo "Error: split bench: the transient at v2 = $trial V failed, so no flip_ratio"
      quit 1
    end
    let value = time[length(time) - 1]
    if value lt 0.82n
      echo "Error: split bench: the transient at v2 = $trial V stopped early, so no flip_ratio"
      quit 1
    end
    let difference = v(xdut.x) - v(xdut.y)
    let value = difference[length(difference) - 1]
    set final = $&value
    let value = ($final gt 0) eq ($sign gt 0)
    set as_first = $&value

    if $stage = 0
      if abs($final) lt $decisive or $as_first = 0
        echo "Error: split bench: v2 = v1 = $trial V ends with x-y at $final V, not a decision for v1, so no flip_ratio"
        quit 1
      end
      set high_side = $trial
      set stage = 1
      let value = -20 * $first
      set trial = $&value
    else
      if $stage = 1
        if abs($final) lt $decisive
          echo "Error: split bench: v2 = $trial V ends with x-y at $final V, which is no decision, so no flip_ratio"
          quit 1
        end
        if $as_first = 0
          set low_side = $trial
          set stage = 2
        else
          if abs($trial) ge 0.15
            echo "Error: split bench: v2 = $trial V still decides as v1, so the flip is not bracketed within the input range and there is no flip_ratio"
            quit 1
          end
          let value = 2 * $trial
          if abs(value) gt 0.15
            let value = 0.15 * value / abs(value)
          end
          set trial = $&value
        end
      else
        if $as_first = 1
          set high_side = $trial
        else
          set low_side = $trial
        end
        let value = $count + 1
        set count = $&value
      end
      if $stage = 2
        if $count ge $steps
          break
        end
        let value = 0.5 * ($high_side + $low_side)
        set trial = $&value
      end
    end
  end

  let value = 0.5 * ($high_side + $low_side)
  if $sign gt 0
    set flip_plus = $&value
  else
    set flip_minus = $&value
  end
end

* v2/v1 at the flip, with the offset taken out
let value = ($flip_plus - $flip_minus) / (2 * $first_mv * 1e-3)
set flip_ratio = $&value

* regeneration phase at zero input, clk low
alterparam clk_level = 0
reset
set before = $curplot
op
strcmp stale $curplot $before
if $stale = 0
  echo "Error: split bench: the clk-low operating point failed, so no flip_ratio"
  quit 1
end
let value = 1e3 * abs(v(xdut.x) - v(xdut.y))
set imbalance_mv = $&value
if $imbalance_mv gt $limit_mv
  echo "Error: split bench: the clk-low operating point lies $imbalance_mv mV from balance, over $limit_mv mV, so there is no flip_ratio"
  quit 1
end
set before = $curplot
ac dec 10 1k 1G
strcmp stale $curplot $before
if $stale = 0
  echo "Error: split bench: the clk-low ac analysis failed, so no flip_ratio"
  quit 1
end
let gain = abs(v(xdut.x) - v(xdut.y))
let value = gain[0]
set gain_regen = $&value
if $gain_regen le 0
  echo "Error: split bench: the regeneration gain is zero, so no flip_ratio"
  quit 1
end
let value = $gain_track / $gain_regen
set gain_ratio = $&value

echo "flip_ratio = $flip_ratio"
echo "gain_track = $gain_track"
echo "gain_regen = $gain_regen"
echo "gain_ratio = $gain_ratio"
.endc
.end
