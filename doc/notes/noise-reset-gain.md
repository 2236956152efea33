# Input-referred noise is set by the latch

The noise bench reads 0.44 mV at tt and 0.80 mV at ss_hot against 0.35 mV. With clk high the gain from the input to x - y is only 1.2 at tt and 0.6 at ss_hot. The preamplifier gives about 2.2 of that, so the latch in reset attenuates by two to four, because the reset switch that must break a latched state (see the note on the reset) holds x - y small. The noise of the switch and the latch devices at x - y is then referred to the input through that small gain. Integrated at pp - pn instead, the preamplifier alone reads 0.30 mV at tt and 0.36 mV at ss_hot, so it has no room left either.

A weaker switch (28 um) and a preamplifier gain near 4 bring tt to 0.28 mV, but lose overdrive strobes at every corner and still leave ss_hot at 0.53 mV. The row stays pending until the latch gets a higher reset gain without losing its large-signal reset, and the preamplifier more gain for its output capacitance.
