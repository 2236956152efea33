# Bias lines ran 15 to 28 % high

Every tail, the trim step and the power follow the two bias lines, and the first cut's lines were well off the 20 µA input. A unit copy of the NMOS line carried 23.5 µA at tt and 25.7 µA at ff_cold, and the PMOS line 23.0 to 24.9 µA. The NMOS copy that fed the PMOS diode sat at 0.7 V of VDS against about 0.35 V on the input diode, and the PMOS copy that fed the NMOS diode had the same fault, so the two L = 1 µm copies added their channel-length errors.

The NMOS line is now the input diode itself, and the one remaining copy is cascoded from a second diode stacked on the input, so its drain sits at vbn like the input's. The bias bench reads both lines within 0.9 % of 20 µA at the five corners and within 0.5 % at the skews (`signoff sim signoff/girt.toml bias --corner C`, schematic). Each tail dropped by about 15 % with the fix, so the preamplifier tail went from 22 to 26 units and the latch tail from 20 to 23, and the bleed and follower sources were widened by the same ratio to keep the currents that func needs at ss_hot.
