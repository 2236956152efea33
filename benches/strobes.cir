* girt strobes: 8 strobes at +-1.95 mV, each after the opposite decision or a 125 mV overdrive
* The including deck sets low, the clk low phase, and move, the first rising clk edge where the input moves.

* strobe k falls at 1+2k ns, the input moves on the rising edge before it
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p {low} 2n)
.param big=62.5m small=0.975m
vinp inp_drive 0 pwl(0 {0.6-big} {move} {0.6-big} {move+50p} {0.6+small} {move+2n} {0.6+small} {move+2.05n} {0.6-small}
+ {move+4n} {0.6-small} {move+4.05n} {0.6+small} {move+6n} {0.6+small} {move+6.05n} {0.6-small} {move+8n} {0.6-small}
+ {move+8.05n} {0.6+big} {move+10n} {0.6+big} {move+10.05n} {0.6-small} {move+12n} {0.6-small} {move+12.05n} {0.6+small}
+ {move+14n} {0.6+small} {move+14.05n} {0.6-small} {move+16n} {0.6-small} {move+16.05n} {0.6+small})
vinn inn_drive 0 pwl(0 {0.6+big} {move} {0.6+big} {move+50p} {0.6-small} {move+2n} {0.6-small} {move+2.05n} {0.6+small}
+ {move+4n} {0.6+small} {move+4.05n} {0.6-small} {move+6n} {0.6-small} {move+6.05n} {0.6+small} {move+8n} {0.6+small}
+ {move+8.05n} {0.6-big} {move+10n} {0.6-big} {move+10.05n} {0.6+small} {move+12n} {0.6+small} {move+12.05n} {0.6-small}
+ {move+14n} {0.6-small} {move+14.05n} {0.6+small} {move+16n} {0.6+small} {move+16.05n} {0.6-small})

.control
save v(outp) v(outn) v(vdd)
tran 10p 21.5n

* strobes 0 and 5 are the overdrives, every other strobe is a test. Each must be
* valid 1.0 ns after the strobe's midpoint and still held at the end of the next reset.
let high = 0.8 * v(vdd)
let low = 0.2 * v(vdd)
let correct = 0
let k = 1
while k < 10
  if k ne 5
    let ok = 1
    let tsettled = 2.025e-9 + 2e-9 * k
    let theld = 2.95e-9 + 2e-9 * k
    meas tran p1 find v(outp) at=$&tsettled
    meas tran n1 find v(outn) at=$&tsettled
    meas tran p2 find v(outp) at=$&theld
    meas tran n2 find v(outn) at=$&theld
    if k % 2 eq 1
      if p1 < high[0] or n1 > low[0] or p2 < high[0] or n2 > low[0]
        let ok = 0
      end
    else
      if n1 < high[0] or p1 > low[0] or n2 < high[0] or p2 > low[0]
        let ok = 0
      end
    end
    echo "strobe $&k ok $&ok"
    let correct = correct + ok
  end
  let k = k + 1
end
echo "correct = $&correct"
.endc
