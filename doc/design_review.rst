Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand against the kit's process specification and mismatch model, and each finding below was fixed in the plan. A second reading of the plan added the last three rows. The last column names the bench or run here that covers each case, and *open* marks what the first cut of the comparator does not cover yet. Figures are from the schematic, made by ``signoff sim signoff/girt.toml BENCH --corner C`` or by ``signoff run signoff/girt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold (1.08 V) diode loads sized for a gain of 4 put the preamplifier outputs at 0.06 to 0.23 V, too low to drive the latch's NMOS pair and close to pushing the preamplifier pair into triode.
     - high
     - PMOS bleed sources beside the diode loads, PMOS source followers into the latch pair, and a margin for every stack.
     - The headroom bench prints each margin at all five corners as the project's own rows, and func and delay run at ss_cold. Open: the switch overdrive is 60 to 94 mV against 150 mV at every corner.
   * - 2
     - The threshold rises with the code, so a search that assumes "the low end decides low" walks a +3 mV seed to code 127 and leaves a 26 mV residual.
     - high
     - The tester decides at codes 0 and 127 first, orients the search from them and stops with an error if they agree.
     - tests/test_tester.py (offsets of both signs, a non-monotonic DAC, an offset outside the span) and the trim bench over 40 seeds.
   * - 3
     - reset_release has only a maximum of 0, and a working latch prints a negative conductance, which the sign-off tool rejects unless it is listed.
     - high
     - The reset bench lists g_off_us in as_printed.
     - reset_release at all five corners.
   * - 4
     - With clk low the operating point has three solutions, and the mid-code asymmetry steers it into a latched one with positive conductance. A late-releasing switch also passes a clk-low test.
     - medium
     - A 0 V source between x and y holds them equal with the common mode free, and its conductance is read with clk high and low. A clk sweep gives the level where the sign changes.
     - The reset bench (g_on_us, g_off_us, clk_zero_v). Open: the narrow-switch fault is not planted yet.
   * - 5
     - After a decision at ss_cold, equalising x and y puts both above the buffer's trip point, so outp and outn both go high and mismatch picks the held state. A large next input during reset also fires an inverter.
     - medium
     - The buffer is gated by clk into the SR latch, so it is set or reset only while clk is low. girt_test's dec input gets input delays from the fastest strobe-to-outp delay to 1.0 ns.
     - func, which checks that outp and outn are complementary 1.0 ns after each strobe and still held at the end of the next reset, with 125 mV overdrives. Open: flow_hold, because the flow is not built yet.
   * - 6
     - At ff_cold a switch sized for a ratio of 1.5 at ss_cold falls to 1.1, or to 0.99 if the NMOS cross pair returns to vss and conducts in reset.
     - high
     - The NMOS cross pair shares the latch tail and is off in reset, and the switch is sized for g_sw/(g_m/2) of at least 1.5 at every corner.
     - reset_hold at all five corners, the reset_switch_ratio row (2.26 at ff_cold) and headroom_cross_pair_off.
   * - 7
     - At ss_hot the latch noise referred to the input grows with the switch conductance and the total reaches 0.36 mV against 0.35 mV.
     - medium
     - Latch input pair g_m of at least 2.4 mS with a 400 uA tail, and 55 to 80 fF on each preamplifier output.
     - The noise bench. Open: the first cut reads 0.44 mV at tt and 0.80 mV at ss_hot, because its reset switch is strong and its preamplifier gain is near 2.2.
   * - 8
     - On two cores the CPU budget counted only trim_residual. The other rows bring it to 85 to 93 core-minutes at 0.5 s a decision.
     - medium
     - One ngspice process for each seed's search, a short bisection, the drift row at four corners and a decision time measured on the first bench.
     - The trim bench prints decision_cpu_s (0.65 to 1.11 s on eight busy cores, over the 0.5 s budget), and the whole signoff run took 19 minutes on eight cores.
   * - 9
     - I_LSB is mirrored from a fixed current, so the correction goes as 1/g_m1 and a 7.4 mV offset trimmed at 27 C drifts by 1.0 to 1.2 mV.
     - medium (stretch)
     - I_LSB from a reference that tracks g_m1 once the binding rows are met.
     - trim_drift. Open: the DAC still copies the bias current, and the worst of 20 seeds at ss_hot drifts by 1.13 mV.
   * - 10
     - The span from mid code up is 63 steps, so the step floor is 18/63 = 0.286 mV.
     - low
     - Corrected.
     - trim_span_high and trim_step at every corner.
   * - 11
     - A bisection whose range does not contain the threshold ends at the edge of that range, so trim_residual and trim_drift could never report a miss.
     - high
     - The threshold search decides at both ends of its range first and doubles the range until the decisions differ, and fails if they never do within 150 mV. The trim, drift, offset and test-mode benches all use it.
     - tests/test_tester.py, including a 1.4 mV step around mid code whose 0.7 mV residual must be reported.
   * - 12
     - The input was said to be valid "at the strobe", but the latch input pair keeps driving x and y while it regenerates. With +2 mV at the strobe and a step to -125 mV 50 ps later, the first cut decides low at tt and at ss_hot.
     - high
     - The input must hold from the strobe until clk rises and may change from then. The func and delay benches change their input on the rising edge.
     - func and delay. func also holds a 125 mV input against the held decision through each reset.
   * - 13
     - No configuration holds delay, noise and model agreement to the extracted layout, so a schematic delay of 0.95 ns passes while the extracted one is 1.08 ns.
     - medium
     - A second configuration of kind analog for girt_core with the delay, noise and model_delay rows on the extracted netlist, and the estimated wire loads kept in every schematic run.
     - Open: the layout is not drawn yet, so the configuration stands on the pending list. Every schematic run keeps its wire loads.
