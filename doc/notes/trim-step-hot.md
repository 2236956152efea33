# Trim step at the ends of the corner range

With a 0.40 uA unit current the largest trim step was 0.555 mV at ss_hot and 0.559 mV at ff_hot, because the preamplifier's g_m1 came out near 1.7 mS instead of 2.1 mS and the step goes as 2 I_LSB / g_m1. Seven unit fingers (0.35 uA) brought it to 0.489 mV. Once the preamplifier tail went to 440 uA for overdrive recovery, g_m1 rose and the span from mid code up fell to 17.94 mV at ss_cold, just under 18 mV.

The unit diode went back to six fingers, and to five once the wider preamplifier pair raised g_m1 by another 18 % and took the ss_cold span to 17.4 mV. The trimdac bench now reads steps from 0.35 mV (ss_cold) to 0.47 mV (ss_hot) and spans of at least 20.8 mV (`signoff sim signoff/girt.toml trimdac --corner C`, schematic). The step still follows the absolute temperature through g_m1, so the window between 0.286 and 0.5 mV is nearly used up, and a DAC reference that tracks g_m1 would widen it.
