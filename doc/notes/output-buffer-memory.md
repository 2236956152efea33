# Where the memory lived, and the output buffer that removed its part

The comparator's threshold depended on the decision before it. We located it with the memory bench itself: `python3 -m girt.memory --nodes LIST` finds the five thresholds and then prints the listed nodes at the test strobe's midpoint, each run at its own history's threshold. A node pair that carries the history differs between the histories even though each run sits exactly at its threshold. The runs below are on the schematic at tt and ss_hot, in the header and cells of `signoff sim signoff/girt.toml memory --corner C --schematic`, once with today's netlists and once with netlist/girt_outbuf.sp of commit 34a5fde in their place.

## The previous buffer

Its clock gate was a series PMOS stack with clk at vdd and lowp at the output. While clk was high the middle node (sa, ra) floated, so it kept the last decision. At tt the skewed inverters also rested at their trip point, with lowp and lown near mid-rail.

| history | threshold, mV | pp − pn | fp − fn | x − y | sa − ra | lowp − lown |
|---|---|---|---|---|---|---|
| tt, from rest | 0.492 | 0.8 | 0.8 | −1.0 | −1.7 | −1.9 |
| tt, after +4 mV | 0.242 | 0.2 | 0.3 | −1.2 | −247.5 | −34.5 |
| tt, after −4 mV | 0.727 | 1.5 | 1.3 | −1.0 | 244.3 | 31.0 |
| tt, after +125 mV | −0.043 | −0.4 | 0.0 | −1.2 | −305.4 | −78.5 |
| tt, after −125 mV | 1.017 | 2.1 | 1.5 | −1.0 | 302.7 | 74.9 |
| ss_hot, after +4 mV | 0.225 | 0.1 | 0.2 | −1.2 | −517.4 | −6.2 |
| ss_hot, after −4 mV | 0.890 | 1.4 | 1.2 | −1.0 | 517.4 | 5.9 |

The node differences are in mV at the strobe. sa − ra swings by half a volt with the history, and at tt lowp − lown by 30 to 80 mV. When clk falls, the floating node steps to vdd and kicks lowp or lown, which reach x and y through the inverters' Miller capacitance early in the regeneration and favour the last decision. The ±4 mV memory was 0.485 mV at tt and 0.665 mV at ss_hot, and the spread of the five thresholds 1.06 and 1.16 mV.

## The buffer now

Each side has a local inverter of clk (sa, ra) and a skewed NAND of x and sa. While clk is high the NAND's foot is off and a small PMOS on sa holds lowp at vdd, so lowp rests at the supply through the reset at every corner, whatever the trip point, and it can fall only while clk is low. lowp drives an inverter whose output sets the NOR latch. No node of the clock gating floats in either phase.

| history | tt threshold, mV | ss_hot threshold, mV | tt pp − pn | tt fp − fn | tt lowp − lown |
|---|---|---|---|---|---|
| from rest | 0.539 | 0.555 | 1.0 | 0.9 | −0.1 |
| after +4 mV | 0.569 | 0.585 | 1.1 | 1.0 | −0.2 |
| after −4 mV | 0.524 | 0.540 | 0.9 | 0.9 | −0.2 |
| after +125 mV | 0.409 | 0.325 | 0.7 | 1.0 | −0.2 |
| after −125 mV | 0.669 | 0.765 | 1.2 | 0.9 | −0.2 |

sa − ra reads 0.0 mV and lowp − lown −0.2 mV in every history at both corners. The ±4 mV memory is −0.045 mV at both (the threshold after −4 mV now lies slightly below the one after +4 mV), which is about what a trial with an ideal switch across lowp and lown in reset left. The buffer's part is gone.

What remains comes from the ±125 mV presets: 0.26 mV at tt and 0.44 mV at ss_hot. At the two thresholds fp − fn is the same within 0.1 mV while pp − pn differs by 0.5 mV, so the history sits in the preamplifier and the followers ahead of the latch, which is where the equaliser at the start of each reset has to work. The memory row holds the spread at 0.4 mV and stays on the pending list until then.

The new buffer is also faster. Its inverter replaces the clocked NOR gate of the previous buffer, so the delay at 2 mV on the schematic reads 0.81 ns at ss_hot against 0.85 ns before (`signoff sim signoff/girt.toml delay --corner ss_hot --schematic`).
