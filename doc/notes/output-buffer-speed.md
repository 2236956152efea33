# Slow output buffer at ss_hot

At ss_hot the decision reached outp about 0.95 ns after the strobe. The regeneration up to the trip point took 450 ps, and the skewed inverter, clock gate and NOR latch took nearly as long again, because the first cut sized them near minimum against two NAND2 loads and 10 fF of wire.

Every device in the buffer was doubled, keeping the inverter's ratio and so its trip point near 0.7 VDD. The delay bench now reads 0.85 ns at ss_hot (`signoff sim signoff/girt.toml delay --corner ss_hot`, schematic).
