# Reset margin of 0.7 ns

With the reset phase cut to 0.7 ns, the strobes that follow a 125 mV overdrive decide wrong at tt, ss_cold, ss_hot and ff_hot (3 to 7 of 8 on the extracted core, `signoff sim signoff/girt.toml reset_margin --corner C`). On the schematic the strobes after a full opposite decision all passed and only the two after the overdrives failed, so the preamplifier is the slow part there. On the extracted core at ss_hot the slower regeneration costs further strobes. At ss_hot pp - pn still reads -5 mV 0.65 ns after the input reverses, where +5 mV is due, and the follower outputs lag pp and pn by a further 1.5 mV. The fix is the same as for the preamplifier gain (see the note on gain and overdrive recovery), so the row stays pending with it.
