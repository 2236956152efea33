# Noise from a transient with device noise sources

ngspice's devices are silent in transient, so the noise row is an estimate from .noise. The noise bench finds the noise at x - y with clk high (v_t, gain A_t) and at the balanced point with clk low (v_r, gain A_r), and it can combine them in three ways: vn_mv = (v_t + v_r)/(A_t + A_r), which is the row's figure, vn_track_mv = v_t/A_t, and vn_rss_mv = sqrt(v_t^2 + v_r^2)/(A_t + A_r). The transient noise check gives the devices that carry most of that noise a random current source each, runs the whole comparator through a few hundred strobes at static inputs around its threshold, and fits the counts. At ss_hot and tt the fitted sigma lies within one standard error of vn_rss_mv, and 2.6 to 3.2 standard errors below vn_mv.

## How the check works

`make noise-check CORNER=ss_hot` runs `python3 -m girt.noise_check --corner ss_hot`, which first runs the noise bench through `signoff sim signoff/girt.toml noise`. That gives it the kit header, the cells netlist and the bench's own figures. The cells netlist holds the Magic-extracted core with the shared fingers merged (`make merged`) beside the schematic trim DAC and bias, as in every bench of the sign-off configuration.

The sources come from .noise at x - y at 13 clk levels from vdd down to 0 (benches/noise_levels.cir). Each level starts Newton from the operating point of the level before, as the noise bench does for its clk-low point, and must stay within 5 mV of balance. Fingers that share drain, source, gate and bulk nets are one group, whichever way round drain and source are drawn. The groups are ranked by their channel thermal noise (the idid components) with clk high and with clk low, and taken in that order until they hold 95 % of it in both phases. At ss_hot that is 14 groups. The reset switch carries 65 % of the thermal noise with clk high, and the followers' current sources and the followers 52 % with clk low.

Each group's drain-current density is its idid density at x - y at 1 MHz divided by the squared transfer from a 1 A ac current across its drain and source to x - y, at every clk level. A group's source is a B source across its drain and source that scales a unit Gaussian sample stream by sqrt(S/(2 T_s)), where S follows v(clk) through a table over the 13 levels. So the reset switch is quiet once it is off, and a latch device keeps its noise in both phases. The samples come from numpy with a fixed seed for each run, every T_s, with straight lines between them, through the XSPICE filesource. T_s is the longest of 10 ps down to 2 ps whose sinc^4 spectrum keeps 90 % of the chosen groups' noise power at x - y in both phases (6 ps at ss_hot and tt), and the transient's max step is T_s/2.

We do not use trrandom or trnoise for the sources. Both set a breakpoint at every sample, and ngspice starts each interval after a breakpoint with a step a tenth of its length, so every sample costs several steps. The filesource sets no breakpoints, and the max step alone sets the pace.

The strobes run at 500 MHz with 50 ps edges in one long transient for each of two runs side by side, each with its own seed. The harness drives the inputs and clk through 100 Ω and sets the trim code to mid scale (64). The nine inputs span three times the bench's vn_mv either side of the threshold without noise, which the tester's bisection finds at code 64. Every counted strobe follows a preset strobe 4 mV below that threshold, and every decision is read at the next falling clk edge, as the test mode reads it. Each run counts 16 strobes at each input. The counts go through `girt.probit` into counts.csv, every decision into decisions.csv, and the groups and their sigmas into sources.txt, all in build/noise_check/CORNER.

## Memory from one decision to the next

Without the preset strobes the comparator remembers its last decision. We ran ss_hot with 64 strobes at each input and no preset (`python3 -m girt.noise_check --corner ss_hot --no-preset --strobes 64 --out build/noise_check/no_preset`). Among consecutive strobes at the inputs that gave both outcomes, 79 of 84 strobes after a one went high, where 67.5 would without memory, and 5 of 40 after a zero, where 16.8 would. Decisions that cluster like this make the counts steeper than the noise alone, and that run's fit reads 0.277 ± 0.026 mV, 4.9 standard errors below vn_rss_mv. With the preset strobes the same count at ss_hot gives 47 of 65 after a one against 48.7, and 18 of 55 after a zero against 16.0, so the counted decisions no longer depend on each other.

A decision that went low raises the next threshold, and one that went high lowers it. At ss_hot the threshold is 0.90 ± 0.05 mV after a low preset and -0.16 ± 0.05 mV after a high one (`--preset-mv -4 --out build/noise_check/preset_high`), about 1.1 mV apart, where a single strobe from the operating point gives 0.38 mV. At tt it is 0.52 ± 0.04 mV after a low preset against 0.30 mV, and the high preset was not run there. The tester's trim and the offset rows decide single strobes from the operating point, so they do not see this hysteresis, while the test mode counts 64 consecutive strobes at one input and would.

## Results

Each figure below comes from `python3 -m girt.noise_check --corner CORNER` (9 inputs, 32 counted strobes at each, seed 1) on the merged extracted core, and the high preset from the same command with `--preset-mv -4`. The estimates are the noise bench's figures from the same run, and the last column gives the distance from the fit in its standard errors.

| corner | preset | fitted sigma, mV | threshold, mV | vn_mv | vn_track_mv | vn_rss_mv | within one standard error |
|---|---|---|---|---|---|---|---|
| ss_hot | 4 mV below | 0.369 ± 0.045 | 0.90 ± 0.05 | 0.513 | 1.044 | 0.403 | vn_rss_mv (0.8) |
| ss_hot | 4 mV above | 0.391 ± 0.047 | -0.16 ± 0.05 | 0.513 | 1.044 | 0.403 | vn_rss_mv (0.3) |
| tt | 4 mV below | 0.273 ± 0.033 | 0.52 ± 0.04 | 0.375 | 0.697 | 0.296 | vn_rss_mv (0.7) |

vn_mv lies 3.2, 2.6 and 3.1 standard errors above the fit in these three runs, and vn_track_mv 13 to 15. Both ss_hot runs use seed 1 and so the same noise samples, so they are not independent of each other. The sources carry only part of the bench's noise (see below), so we also work out the three estimates from that part alone, scaling v_t and v_r by the square root of each phase's coverage. They read 0.446, 0.979 and 0.344 mV at ss_hot, and 0.325, 0.651 and 0.253 mV at tt. vn_rss_mv then lies within one standard error in every run and vn_mv 1.2 to 1.7 away. The transient favours the root-sum-square over the sum, though from the sources alone by less than two standard errors in each run.

A run takes about 20 to 35 minutes of CPU on two cores, depending on the load on the machine: 2012 s for ss_hot with the low preset, 1312 s with the high one and 1808 s for tt, 97 % of it in the strobes, and 11 to 18 minutes of wall time.

## What the check leaves out

- The sources carry only channel thermal noise. Induced gate noise (igig) holds 10 % of the output noise power with clk high and 21 % with clk low at ss_hot (11 % and 23 % at tt), flicker noise 1 % and 5 %, and gate resistance and the other components under 0.3 %. The chosen groups hold 88.0 % and 71.2 % of the bench's noise power at ss_hot and 87.1 % and 71.4 % at tt.
- Groups past the coverage get no source. At ss_hot they hold 0.8 % of the thermal noise with clk high and 4.1 % with clk low, most of it in the diode load on pn (2.8 % with clk low), whose twin on pp does get a source, and the rest in the trim DAC's current sinks. At tt they hold 0.5 % and 1.7 %, nearly all in the trim DAC. The 100 Ω clk source resistor is noisy in the bench and silent here, at under 0.0001 % of the power.
- The samples keep 91 % of the chosen groups' noise power with clk high and 99 % with clk low. The transient's own steps, half a sample long, smooth the sources a little further, and the check does not measure by how much. On a 10 kΩ resistor with 10 fF the sources give the expected noise within the unit test's 15 %.
- Each source follows clk through a table of 13 static operating points, all at balance, so it does not follow the devices away from balance during regeneration, after the decision is made.
- Each figure rests on one seed and 288 counted strobes, so sigma is known to about 12 %. Only ss_hot and tt were run, and ss_cold, ff_cold and ff_hot were not.
