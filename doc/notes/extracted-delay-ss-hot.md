# Extracted core too slow at ss_hot

The first whole run on the extracted core failed func at ss_hot, 3 strobes of 8, where the schematic had passed all 8 (`signoff run signoff/girt.toml`, clean clone). The delay bench read 0.96 ns there. The drawn x and y carry about 26 fF each where the schematic had estimated 5 fF, and two changes made for noise had added more: the latch input pair had gone from 20 µm to 32 µm, and the reset switch to 48 µm for the slow-NMOS crossing. Of the 0.96 ns, regeneration up to the buffer's trip point took 0.63 ns and the buffer and SR latch the rest, and func reads the outputs 1.0 ns after each strobe.

The input pair went back to 20 µm, which put the extracted delay at ss_hot at 0.88 ns and func back to 8 of 8 (`signoff sim signoff/girt.toml delay --corner ss_hot`, extracted). The noise bound rose with it, so the row's figure at ss_hot is the one in the README.
