* girt settling: pp - pn at a 1.95 mV strobe after a 125 mV overdrive of the other sign, over its settled value
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* the func bench's 0.95 ns reset, strobes at 1, 3, 5 and 7 ns
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
.option noinit

* first to fourth are the inputs of the four strobes, and the input moves on each rising clk edge.
* The control section holds one input throughout for each settled value, and sets zero input for the ac runs.
.param first=-125m second=1.95m third=125m fourth=-1.95m ac_input=0 ac_current=0
vinp inp_drive 0 pwl(0 {0.6+first/2} 2n {0.6+first/2} 2.05n {0.6+second/2} 4n {0.6+second/2}
+ 4.05n {0.6+third/2} 6n {0.6+third/2} 6.05n {0.6+fourth/2}) ac {ac_input/2}
vinn inn_drive 0 pwl(0 {0.6-first/2} 2n {0.6-first/2} 2.05n {0.6-second/2} 4n {0.6-second/2}
+ 4.05n {0.6-third/2} 6n {0.6-third/2} 6.05n {0.6-fourth/2}) ac {ac_input/2} 180

* differential test current into pp and out of pn
iinject xdut.pn xdut.pp dc 0 ac {ac_current}

.control
save v(clk) v(vdd) v(xdut.pp) v(xdut.pn)

* pp - pn at the midpoint of each falling clk edge read. The sequence is read at the second and
* fourth strobes, and each settled value at the first strobe of a run that holds its input from the
* operating point, before any decision can kick back onto pp and pn.
* A failed measure keeps no value here, because each name is set to a marker just before it.
foreach run sequence plus minus
  strcmp differs $run sequence
  if $differs ne 0
    strcmp negative $run minus
    let held = (1 - 2 * ($negative = 0)) * 1.95e-3
    foreach name first second third fourth
      alterparam $name = $&held
    end
    reset
    set strobes = ( 1 )
    set stop = 1.1n
  else
    set strobes = ( 2 4 )
    set stop = 7.1n
  end
  set before = $curplot
  tran 10p $stop
  strcmp stale $curplot $before
  if $stale = 0
    echo "Error: settling bench: the $run transient failed, so no settled_fraction"
    quit 1
  end
  let mid = 0.5 * v(vdd)[0]
  let split = v(xdut.pp) - v(xdut.pn)
  foreach strobe $strobes
    let value = 2e-9 * $strobe - 1.1e-9
    let strobe_time = -1
    meas tran strobe_time when v(clk)=$&mid fall=1 td=$&value
    if strobe_time < 0
      echo "Error: settling bench: the $run transient has no falling clk edge for strobe $strobe, so no settled_fraction"
      quit 1
    end
    let split_volts = 1e9
    meas tran split_volts find split at=$&strobe_time
    if split_volts > 1e8
      echo "Error: settling bench: the $run transient has no pp - pn at strobe $strobe, so no settled_fraction"
      quit 1
    end
    let split_mv = 1e3 * split_volts
    set {$run}_{$strobe} = $&split_mv
  end
end

if $plus_1 le 0 or $minus_1 ge 0
  echo "Error: settling bench: the settled pp - pn is $plus_1 mV at +1.95 mV and $minus_1 mV at -1.95 mV, where each must have its input's sign, so no settled_fraction"
  quit 1
end
* the +1.95 mV strobe after -125 mV is the second, the -1.95 mV strobe after +125 mV the fourth
let fraction_plus = $sequence_2 / $plus_1
let fraction_minus = $sequence_4 / $minus_1
let settled_fraction = min(fraction_plus, fraction_minus)
set fraction_plus = $&fraction_plus
set fraction_minus = $&fraction_minus
set settled_fraction = $&settled_fraction

* small signal at the operating point, clk high, zero input
* The gain run drives inp - inn, and the capacitance run drives the test current alone.
foreach run gain capacitance
  strcmp differs $run gain
  let input = $differs = 0
  let current = 1 - input
  foreach name first second third fourth
    alterparam $name = 0
  end
  alterparam ac_input = $&input
  alterparam ac_current = $&current
  reset
  set before = $curplot
  ac dec 100 1k 100G
  strcmp stale $curplot $before
  if $stale = 0
    echo "Error: settling bench: the $run ac analysis failed, so no settled_fraction"
    quit 1
  end
  if $differs = 0
    set responses = ( pre )
    let response_pre = abs(v(xdut.pp) - v(xdut.pn))
  else
    set responses = ( pp pn )
    let response_pp = abs(v(xdut.pp))
    let response_pn = abs(v(xdut.pn))
  end

  * low-frequency value and -3 dB frequency of each response
  foreach name $responses
    let low = response_{$name}[0]
    let corner_hz = -1
    if low > 0
      let target = low / sqrt(2)
      meas ac corner_hz when response_{$name}=$&target fall=1
    end
    if corner_hz <= 0
      echo "Error: settling bench: the $name response has no -3 dB frequency below 100 GHz, so no settled_fraction"
      quit 1
    end
    set low_{$name} = $&low
    set corner_{$name} = $&corner_hz
  end
end

let gain = $low_pre
let tau_pre_ps = 1e12 / (2 * pi * $corner_pre)
let cap_pp_ff = 1e15 / (2 * pi * $low_pp * $corner_pp)
let cap_pn_ff = 1e15 / (2 * pi * $low_pn * $corner_pn)
echo "settled_plus_mv = $plus_1"
echo "settled_minus_mv = $minus_1"
echo "fraction_plus = $fraction_plus"
echo "fraction_minus = $fraction_minus"
echo "settled_fraction = $settled_fraction"
echo "gain = $&gain"
echo "tau_pre_ps = $&tau_pre_ps"
echo "cap_pp_ff = $&cap_pp_ff"
echo "cap_pn_ff = $&cap_pn_ff"
.endc
.end
