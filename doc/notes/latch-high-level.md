# Latch high level at ss_cold

With the latch PMOS cross pair at W = 14 um, the node that regenerates towards VDD stopped at 0.67 V at ss_cold, below the output buffer's trip point, so the SR latch was never set for one sign and func read 4 of 8. Once the low side falls to the tail node, its input transistor has no VDS left, so the whole 400 uA tail current flows on the high side and the PMOS must source it with little VSD.

The PMOS cross pair went to W = 28 um. The high side now reaches 0.98 V at ss_cold, and the balance point rose by about 60 mV, which also helps the latch input pair's margin.
