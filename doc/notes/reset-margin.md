# Reset margin of 0.7 ns

With the reset phase cut to 0.7 ns, the two strobes that follow a 125 mV overdrive decide wrong at tt, ss_cold, ss_hot and ff_hot (6 of 8, `signoff sim signoff/girt.toml reset_margin --corner C`). The latch itself clears in time, because the strobes after a full opposite decision all pass. The preamplifier is the slow part. At ss_hot pp - pn still reads -5 mV 0.65 ns after the input reverses, where +5 mV is due, and the follower outputs lag pp and pn by a further 1.5 mV. The fix is the same as for the preamplifier gain (see the note on gain and overdrive recovery), so the row stays pending with it.
