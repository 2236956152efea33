# Input-referred noise is set by the latch

The noise bench reads 0.50 mV at tt and 0.85 mV at ss_hot against 0.35 mV. With clk high the gain from the input to x - y is only 1.1 at tt and 0.5 at ss_hot, because the reset switch that must break a latched state (see the note on the reset) also holds x - y small, and the preamplifier gain is near 2.6 rather than 4. The noise of the switch and the latch devices at x - y is then referred to the input through that small gain.

A weaker switch (28 um) and a preamplifier gain near 4 bring tt to 0.28 mV, but lose overdrive strobes at every corner and still leave ss_hot at 0.53 mV. The row stays pending until the latch gets a higher reset gain without losing its large-signal reset.
