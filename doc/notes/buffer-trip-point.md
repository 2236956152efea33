# Trip point of the output buffer's inverters

The plan puts each skewed inverter's trip point at least 80 mV above the reset level of x and y at every corner, so that the inverter rests firmly high through the reset and only the node that regenerates towards vdd crosses it. The skewed gates of the output buffer (a PMOS of 5/0.13 µm against an NMOS of 1/0.13 µm under a 2/0.13 µm foot) read 26 mV at tt, 101 mV at ss_hot and −84 mV at ff_hot on the headroom bench (`signoff sim signoff/girt.toml headroom --corner C --schematic`), so buffer_trip_margin stays on the pending list at tt and the fast corners.

## Why a static inverter cannot have it

The reset level is vdd less the VSG of the latch's PMOS cross pair at half the latch tail, so it runs from 0.44 V at ss_cold to 0.85 V at ff_hot, 400 mV across corners on a supply that changes by 240 mV. An inverter's trip point follows the supply and the PMOS threshold, but not the NMOS current it must match. At ff_hot a trip point of 0.93 V asks the NMOS, at a VGS of 0.93 V, to carry no more than the PMOS at a VSG of 0.39 V, about 4.5 µA per µm of PMOS width. At ss_hot the same NMOS pulls the output down with a VGS of only 1.08 V, which gives it about 0.8 times that current, so a 4 µm PMOS leaves some 15 µA to discharge the inverter's output and the clock gate behind it. That is several times too slow for the 100 ps the delay budget gives the inverters.

## Attempts

Each was run on the schematic at the five corners with trial decks outside the project (the inverter alone swept at the balance point from the headroom bench's chain, and the func and delay decks with the trial buffer). The delays are at 2 mV, schematic, with the test logic's buffer on outp.

| inverter | trip margin, tt / ss_hot / ff_hot, mV | delay, tt / ss_hot, ns | func |
|---|---|---|---|
| landed, 4/0.13 over 1/0.5 | −6 / 63 / −74 | 0.50 / 0.85 | 8 of 8 |
| 8/0.13 over 0.3/2 | 146 / 189 / 147 | ERR / ERR | 0 to 4 of 8 at tt and the slow corners |
| 8/0.13 over 0.3/0.13 | 104 / 165 / 42 | 0.68 / 1.10 | 0 of 8 at the slow corners |
| 4/0.13 over 0.5/0.13 | 51 / 122 / −45 | 0.56 / 0.88 | 8 of 8 |
| NMOS source on the other latch node | over 300 at every corner | 0.94 / ERR | 4 of 8 at tt |
| NMOS source on the latch tail | over 200 at every corner | 0.81 / 1.10 | 0 of 8 at the slow corners |
| PMOS on the falling node over a vbn sink | 92 to 174 | 0.95 to 1.09 at tt | 0 to 4 of 8 |
| clocked NAND, 4/0.13 over its foot and 0.7/0.13, with an inverter in place of the clocked NOR gate | 35 / 109 / −71 | 0.53 / 0.84 | 8 of 8 |
| chosen, the same at 5/0.13 over 1/0.13, keepers, a skewed inverter and a larger NOR latch | 26 / 101 / −84 | 0.50 / 0.79 | 8 of 8 |

ERR means the output never crossed half supply within the delay bench's window. Every inverter that reached 80 mV at the fast corners lost the strobes at the slow ones, and the two detectors that do track the reset level (an NMOS returning to the other node or the tail, and a PMOS on the falling node) trip only once x − y has grown by a threshold voltage, which costs 300 to 500 ps.

## What the buffer does instead

The trip point matters for two things. A resting inverter near its trip point amplifies what the reset leaves on x and y and kicks it back at the strobe, which was the memory at tt. The clocked NAND takes that away at every corner. Its foot is off and a small PMOS holds its output at vdd while clk is high, so lowp and lown sit at vdd through the reset whatever the trip point, and the memory bench reads no buffer part left (doc/notes/output-buffer-memory.md). The other is that at the fast corners, where the trip point lies below the reset level, both gates start to fall when their feet turn on, until the losing node has fallen below the trip point. On the slow strobe after a 125 mV overdrive this let the losing side fire at ff_hot before the winning one (doc/notes/func-ss-hot-outp-load.md), so a pair of keepers now holds the losing gate up once the winning one falls. Its gate then stays above 0.75 V and the inverter behind it below 0.24 V, and func reads 8 of 8. A lower reset level at the fast corners, from a longer latch PMOS (its VSG rises by 65 mV at ff_hot and 12 mV at ss_cold from 0.13 to 0.2 µm), is the lever left, at the price of capacitance on x and y, which the next change to the latch can weigh against the delay row.
