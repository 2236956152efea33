# Overdrive recovery at the preamplifier outputs

The first joined chain decided +1.95 mV wrongly when it came right after a -125 mV strobe, at the typical corner. The preamplifier outputs were still 20 mV on the wrong side at the next strobe, because they carried about 270 fF each against the 55 to 80 fF budget. Most of it was the trim DAC's steering switches, drawn at 0.5 um of width a unit (32 um for the top bit), and the followers' current sources, drawn at W = 40 um, L = 1 um.

The switches now scale from 0.15 um to 4 um, since the 8 um long sinks hardly notice the extra drop, and the bleed sources went to L = 0.25 um. That cut the pole to about 200 ps, still short of the 1 ns recovery at the slow corners. The preamplifier tail then went from 300 to 440 uA with the loads scaled to match, and the followers from 50 to 75 uA, which meets func at tt, ss_cold, ff_cold and ff_hot (`signoff sim signoff/girt.toml func --corner C`, schematic).

At ss_hot the strobe after the -125 mV overdrive still resolved the right way but late, about 1.05 ns after the strobe, because x - y started within a fraction of a millivolt of zero. Widening the preamplifier pair from 20 um to 28 um (at L = 0.5 um) raised g_m1 by about 18 % and cut the input-referred kick, and func now passes all 8 strobes at all five corners.
