# Where the memory lived, and the output buffer that removed its part

The comparator's threshold depended on the decision before it. We located it with the memory bench itself: `python3 -m girt.memory --nodes LIST` finds the five thresholds and then prints the listed nodes at the test strobe's midpoint, each run at its own history's threshold. A node pair that carries the history differs between the histories even though each run sits exactly at its threshold. `make memory-nodes CORNER=C` runs it on the schematic in the header and cells of `signoff sim signoff/girt.toml memory --corner C --schematic`. The tables below come from it at tt and ss_hot, once with today's netlists and once with netlist/girt_outbuf.sp of commit 34a5fde in place of today's (and the same harness, with the test logic's buffer on outp).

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

Each side has a local inverter of clk (sa, ra) and a skewed NAND of x and sa. While clk is high the NAND's foot is off, a small PMOS on sa holds lowp at vdd, and the node under the foot (footp) is pulled to vss, so lowp rests at the supply through the reset at every corner, whatever the trip point, and it can fall only while clk is low. lowp drives an inverter whose output sets the NOR latch. No node of the clock gating floats in either phase, and none keeps the last decision.

| history | tt threshold, mV | ss_hot threshold, mV | tt pp − pn | tt fp − fn | tt lowp − lown | tt footp − footn |
|---|---|---|---|---|---|---|
| from rest | 0.539 | 0.555 | 1.0 | 0.9 | −0.2 | −0.1 |
| after +4 mV | 0.569 | 0.585 | 1.0 | 0.9 | −0.2 | −0.1 |
| after −4 mV | 0.509 | 0.525 | 1.0 | 0.9 | −0.2 | −0.1 |
| after +125 mV | 0.409 | 0.325 | 0.8 | 0.9 | −0.2 | 0.0 |
| after −125 mV | 0.669 | 0.765 | 1.3 | 0.8 | −0.2 | 0.0 |

Every buffer node reads the same in every history at both corners, within 0.1 mV. The ±4 mV memory is −0.060 mV at both (the threshold after −4 mV now lies slightly below the one after +4 mV), about what a trial with an ideal switch across lowp and lown in reset left, so it sits ahead of the buffer. The buffer's part is gone.

## A foot at vss kept the decision

The first drawing of this buffer had the foot at vss and the input device above it. On the schematic its memory was as small as above, but on the extracted core the threshold after −4 mV lay 0.14 to 0.28 mV below the one after +4 mV at the five corners. In reset footp charges through the input device towards x less a threshold, slowly in weak inversion, so its level at the strobe depended on whether x came down from the supply or up from the low level, and on the extracted core footp − footn read ±69 mV between the two histories at tt. footp couples to x through 0.8 fF of wiring and to lowp, and when the foot turned on the difference reached x. With the foot at the output and footp held at vss while clk is high, footp is the same in every history.

What remains comes from the ±125 mV presets: 0.26 mV at tt and 0.44 mV at ss_hot. At the two thresholds fp − fn is the same within 0.1 mV while pp − pn differs by 0.5 mV, so the history sits in the preamplifier and the followers ahead of the latch, which is where the equaliser at the start of each reset has to work. The memory row holds the spread at 0.4 mV and stays on the pending list until then.

The inverter after the NAND replaces the clocked NOR gate of the previous buffer, which makes the buffer about as fast as before with the test logic's buffer now loading outp: the delay at 2 mV on the schematic reads 0.84 ns at ss_hot against 0.85 ns (`signoff sim signoff/girt.toml delay --corner ss_hot --schematic`).
