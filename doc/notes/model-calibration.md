# The model's trip split from a 1 mV run

The model takes V_trip from a regeneration run at a small input, carrying x - y along the exponential from t_0 to the output's half-supply crossing, and then predicts the delay at 2 mV. With the run at 1 mV the model_delay row read 4.5 to 12 % on the extracted core and up to 18 % on the schematic at ff (`signoff sim signoff/girt.toml model --corner C`, with and without `--schematic`), with the model always slow.

## Cause

The regeneration run, like the delay bench, strobes after a -2 mV decision, and that decision shifts the next threshold (doc/notes/noise-transient.md). The model only takes out the static offset at mid code, so it overrates the input above the threshold at 1 mV, and the log of 2 mV over 1 mV is most sensitive to that error. At ss_hot the run's x - y at t_0 put the shift near 0.3 mV.

An estimate of the shift from x - y at t_0 over A_t helped at ss_hot but gave a negative shift at ff on the extracted core and an impossible one at ss_hot on the schematic, so it was dropped.

## Fix

The run now strobes 1.5 mV, which leaves the log ratio less sensitive to the shift. model_delay reads 1.7 to 5.0 % on the extracted core and 1.7 to 8.4 % on the schematic. The delay plot in doc/datasheet.md holds the model against the delay bench from 0.8 to 20 mV at tt.
