# Noise with the two-phase estimate

The noise bench now adds the track phase and the regeneration phase, (v_t + v_r)/(A_t + A_r). On the extracted core it reads 0.32 mV at ff_cold, 0.35 mV at ss_cold, 0.38 mV at tt, 0.41 mV at ff_hot and 0.51 mV at ss_hot against 0.35 mV (clean-clone `signoff run signoff/girt.toml`). At ss_hot A_t is 0.35 and A_r 2.5, and the root-sum-square of the two parts would read 0.37 mV.

A device-by-device .noise at ss_hot with clk low puts about 85 % of v_r in the latch itself: the PMOS cross pair, the latch input pair and the NMOS cross pair, with the followers and their sources near 8 % and the preamplifier near 1 %. The latch's noise is referred to the input through the preamplifier gain, so the figure goes almost as 1/gain, and the gain is 1.9 at ss_hot where the preamplifier pair runs close to triode.

Throw-away runs at ss_hot (schematic, not kept) showed which levers move it:

| change | noise at ss_hot, mV | what else moved |
|---|---|---|
| preamplifier gain 4.0 (more bleed current) | about 0.33 by scaling | func 6 of 8, see the note on gain and recovery |
| 15 fF more on x and y | 0.45 to 0.44 | delay +40 ps |
| PMOS cross pair 28 µm to 18 µm | 0.45 to 0.40 | func 4 of 8 at ss_hot and ss_cold, the high side too slow |
| reset switch at half width | 0.45 to 0.43 | func 7 of 8 at ff_hot |
| latch input pair 20 µm to 32 µm | 0.53 to 0.48 | extracted delay 0.96 ns and func 3 of 8 at ss_hot, see the note on the extracted delay |

The row stays pending. The latch part goes as sqrt(g/C)/(g_m,in A_pre), so for a given regeneration time it only falls with the latch input pair's g_m, which power and the delay at ss_hot limit, and with the preamplifier gain, which the overdrive recovery limits.
