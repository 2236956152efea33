# The strobe after an overdrive at ss_hot, with the test logic's buffer on outp

Once the harness loaded outp with the test logic's sg13g2_buf_8, as the flow places it, func read 7 of 8 at ss_hot on the extracted core (`signoff run signoff/girt.toml` on a clean clone). The strobe that failed is the +1.95 mV one after the −125 mV overdrive. The preamplifier has not fully recovered by then, so the latch regenerates slowly, and outp crossed 0.8 VDD 1.017 ns after the strobe, past the bench's 1.0 ns check. On that strobe x − y reached 300 mV after 454 ps, lowp fell at 631 ps, set rose at 726 ps, outn fell at 821 ps and outp crossed half the supply at 952 ps. The previous buffer read 955 ps on the schematic in the same case with the same load, against 938 ps for the first cut of the new one, so the load alone would have broken the row.

## Fix

The skewed NAND got a larger input pair of devices (PMOS 5 µm, NMOS 1 µm under a 2 µm foot), the inverter after it is skewed for a fast rising set (4 µm against 0.5 µm), and the NOR latch has 9 µm PMOS and 4 µm NMOS. On the schematic the failing strobe's outp now crosses 0.8 VDD at 883 ps instead of 938 ps, and the delay at 2 mV reads 0.795 ns at ss_hot instead of 0.841 ns (trial decks outside the project, then `signoff sim signoff/girt.toml delay --corner ss_hot --schematic`).

The stronger NMOS lowers the trip point by about 10 mV, to 26 mV above the reset level at tt and 84 mV below it at ff_hot. At the fast corners both gates start to fall at the strobe, and on the slow strobe after an overdrive the losing gate fell far enough at ff_hot that its inverter fired, reset rose to 1.05 V, before the winning side took the latch over. A pair of 1 µm PMOS keepers, each gated by the other side's gate output, holds the losing side up as soon as the winning side falls. With them the losing gate stays above 0.75 V on that strobe and its inverter below 0.24 V, under the NOR latch's threshold, and the memory bench reads the same as without them.
