# Preamplifier gain of four against overdrive recovery

The preamplifier gain stays near 2.4 (1.9 at ss_hot, 2.5 at ff_cold), short of the 3.5 to 4.5 window, because every variant with more gain lost the strobe after a 125 mV overdrive. Three attempts are recorded here, each run as func and reset_margin at the five corners on the schematic (`build/lead` scripts, not kept).

1. More bleed current. Diodes of 8 µm / 0.5 µm beside 34 µm bleed sources gave a gain of 4.0 to 5.0, but func fell to 6 of 8 at every corner. In an overdrive the pair's off side carries less than the bleed source, so its diode turns off and the node runs towards VDD. pp - pn swung 0.72 V, and after the input reversed the node slewed back with only the diode's own current (about 58 µA into 120 fF), still 72 to 110 mV wrong 0.65 ns later.
2. A clamp between pp and pn. An NMOS on each side, gated from the opposite follower output, conducts once pn - pp exceeds the follower VSG less its threshold. That knee sits at the balance point, so a 0.3 µm clamp already cut the gain from 3.4 to 3.2 at tt and 1.5 at ss_hot without limiting the swing below 0.6 V, and a 1 µm clamp halved the swing and the gain alike. A MOS clamp's current grows by e per 35 mV, so it cannot both stay out of the way at a few millivolts and carry the bleed current at 50 mV.
3. Less capacitance at pp and pn. Cascodes in the trim DAC hid its long sinks from the outputs and cut the node from 145 to 114 fF, but with the gain-4 loads func still read 6 of 8, and even at a gain of 2.5 the cascodes went into triode during the overdrive and recovered late enough to lose the ss_hot strobes. They were taken out again.

A diode load recovers without slewing only while its diode keeps some current through the overdrive, which bounds the gain near (g_m/I) of the pair over (g_m/I) of the diode. At 1.08 V the diode can take no more than about 0.3 V of overdrive, so that bound is below 2, and the bleed current that lifts the gain to 2.4 already makes the off side slew. A gain of four needs the swing held within about 50 mV by an element between pp and pn whose current rises from under 1 µA to the bleed current over that span, which no single MOS device does, or a preamplifier reset that the plan rules out. The row stays on the pending list.
