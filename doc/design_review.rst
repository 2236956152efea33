Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases by hand against the kit's process specification and mismatch model, and each finding below was fixed in the plan. A second reading of the plan added rows 11 to 13. The first cut of the whole comparator was then reviewed on a clean-clone run and outside CI, and rows 14 to 25 come from that review and from one more reading of the changed plan. Rows 26 to 38 come from a review of the corners, the drawn core and the model, with trial runs of a gain-4 preamplifier on the schematic and a run that held one node pair at a time to find where the memory lives. The last column names the bench or run here that covers each case, and *open* marks what the first cut of the comparator does not cover yet. Figures are from the schematic, made by ``signoff sim signoff/girt.toml BENCH --corner C`` or by ``signoff run signoff/girt.toml``.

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
     - The headroom bench prints each margin at all five corners as the project's own rows, and func and delay run at ss_cold.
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
     - The reset bench (g_on_us, g_off_us, clk_zero_v) and the narrow_reset_switch fault, which reset_hold catches.
   * - 5
     - After a decision at ss_cold, equalising x and y puts both above the buffer's trip point, so outp and outn both go high and mismatch picks the held state. A large next input during reset also fires an inverter.
     - medium
     - The buffer is gated by clk into the SR latch, so it is set or reset only while clk is low. girt_test's dec input gets input delays from the fastest strobe-to-outp delay to 1.0 ns.
     - func, which checks that outp and outn are complementary 1.0 ns after each strobe and still held at the end of the next reset, with 125 mV overdrives, and flow_hold, which times dec from 0.13 ns (the fastest strobe-to-outp delay, ff_cold at 150 mV on the extracted core) to 1.0 ns.
   * - 6
     - At ff_cold a switch sized for a ratio of 1.5 at ss_cold falls to 1.1, or to 0.99 if the NMOS cross pair returns to vss and conducts in reset.
     - high
     - The NMOS cross pair shares the latch tail and is off in reset, and the switch is sized for g_sw/(g_m/2) of at least 1.5 at every corner.
     - reset_hold at all five corners, the reset_switch_ratio row (4.8 at ff_cold) and headroom_cross_pair_off.
   * - 7
     - At ss_hot the latch noise referred to the input grows with the switch conductance and the total reaches 0.36 mV against 0.35 mV.
     - medium
     - Latch input pair g_m of at least 2.4 mS with a 400 uA tail, and 55 to 80 fF on each preamplifier output.
     - The noise bench. Open: see row 14.
   * - 8
     - On two cores the CPU budget counted only trim_residual. The other rows bring it to 85 to 93 core-minutes at 0.5 s a decision.
     - medium
     - One ngspice process for each seed's search, a short bisection, the drift row at four corners and a decision time measured on the first bench.
     - The trim bench prints decision_cpu_s (0.65 to 1.11 s on eight busy cores, over the 0.5 s budget), and the whole signoff run took 19 minutes on eight cores.
   * - 9
     - I_LSB is mirrored from a fixed current, so the correction goes as 1/g_m1 and a 7.4 mV offset trimmed at 27 C drifts by 1.0 to 1.2 mV.
     - medium (stretch)
     - I_LSB from a reference that tracks g_m1 once the binding rows are met.
     - trim_drift. Open: the DAC still copies the bias current, and the worst of 20 seeds at ss_hot drifts by 1.01 mV.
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
     - signoff/girt_core.toml (kind analog) holds the delay row on the drawn core with zero DRC errors and an LVS match, and signoff/girt.toml simulates every bench on the extracted core, model_delay included (1.7 to 5.0 %). The input_finger_swap fault is caught by LVS.
   * - 14
     - The noise estimate used the track phase alone and divided a strong switch's sampled noise by a track gain of 0.57, so it read 0.80 mV at ss_hot, while the input pair keeps driving the latch through regeneration with a gain near 2.
     - high
     - The estimate covers both parts of the amplify phase, (v_t + v_r)/(A_t + A_r).
     - The noise bench at every corner, with tests on stand-in blocks (known answers in both orders, a latched clk-low point and a zero gain that must fail). Open: the bound reads 0.33 to 0.48 mV against 0.35 mV, see doc/notes/noise-two-phase.md.
   * - 15
     - The preamplifier gain was 2.0 to 2.6, half the intended four, so the latch noise was referred through half the gain.
     - high
     - A gain row of the project's own, 3.5 to 4.5.
     - preamp_gain at every corner. Open: the gain reads 1.9 to 2.6, because more gain loses the strobe after an overdrive, see doc/notes/preamp-gain-recovery.md.
   * - 16
     - With slow NMOS and fast PMOS the switch sat within 60 to 94 mV of its threshold, the ratio fell to about 1.0 and every small strobe repeated the last decision.
     - high
     - More switch overdrive and a ratio of at least 1.5 at the skews.
     - reset_switch_ratio and headroom_switch_overdrive at the five corners, and the crossings in doc/crossings.md. The 36 um / 0.4 um switch reads a ratio of 4.8 to 5.7 and 199 to 275 mV of overdrive at the corners, and func passes at all four skews.
   * - 17
     - With the reset cut to 0.8 ns the strobes after each 125 mV overdrive decided wrong at tt, ss_cold and ss_hot.
     - medium
     - Every func strobe must decide right with a 0.7 ns reset.
     - reset_margin at every corner and at the crossings. Open: 6 of 8 at most corners, the preamplifier being the slow part, see doc/notes/reset-margin.md.
   * - 18
     - The bias block's NMOS line carried 23.5 uA for a 20 uA input, because its copy sat at a larger VDS than the input diode.
     - medium
     - Each line within 2 % of the input at every corner.
     - bias_nmos_line and bias_pmos_line at every corner (within 0.9 %), with tests of the bench on a stand-in, and the crossings.
   * - 19
     - 1.58 mW against 1.6 mW left 20 uW for extraction and any recovery fix.
     - medium
     - Aim for 0.1 mW of margin once the bias is mended.
     - power at tt. Open in part: 1.52 mW, because the tails that the bias repair cut by 15 % had to be restored for the overdrive strobe at ss_hot.
   * - 20
     - A clean-clone CI run took 171 core-minutes, 86 minutes on two cores before the extracted core, the flow and the faults.
     - medium
     - At most 100 core-minutes, decisions under 0.4 s, a whole run timed.
     - The decision time printed by the trim bench (0.58 to 0.93 s on the merged extracted core with eight runs at once) and the README's timing of two clean-clone runs, 112 and 98 core-minutes. The budget is met on the last run with no margin, see doc/notes/ci-cpu-budget.md.
   * - 21
     - A gain-4 preamplifier still read -14 mV at pp - pn 0.9 ns after a 125 mV overdrive at ss_hot.
     - high
     - Less output capacitance and a swing limit near the signal instead of more current.
     - reset_margin, func and preamp_gain. Open: a MOS clamp between pp and pn grows by e per 35 mV and could not both stay clear of the gain and hold the swing, and DAC cascodes that cut 30 fF slowed the recovery at ss_hot, see doc/notes/preamp-gain-recovery.md.
   * - 22
     - At 0.4 s a decision the tester rows alone take 43 core-minutes, before extraction, the flow, the model and the faults.
     - medium
     - A shorter decision deck, taken only where the same seeds decide alike, and a whole run timed.
     - make decide-check, which runs the old and new decks decision by decision on the same seeds. A deck with 40 ps steps moved thresholds by 0.5 to 4 uV and changed a trim decision, so the deck stays as it was, and the time came from merging the extracted core's shared fingers, sharing the drift row's 27 C trim and fewer decisions in each search (tests/test_tester.py holds the search to the full bisection's code and residual).
   * - 23
     - Once girt_core replaces its children, the reset bench, which built the chain from the children, stops on an unknown subcircuit, and the narrow-switch fault patches a netlist that no bench simulates.
     - high
     - x and y are ports of girt_core, the reset bench instantiates girt_core, and the fault patches the schematic and the layout script together.
     - reset_hold and the narrow_reset_switch fault.
   * - 24
     - At ss_hot the bound read 0.333 mV with a gain-4 preamplifier, and the split of the gain between the phases was not measured.
     - high
     - Recheck noise after every switch change, lower the latch's own noise, and check A_t/A_r with a step at the strobe.
     - The noise bench after each switch change (doc/notes/reset-switch-skew.md) and the split bench. The step flips at 35 to 45 times the ratio of the gains, because the preamplifier and follower poles delay the step, so it cannot verify the split, see doc/notes/gain-split-step.md.
   * - 25
     - A PMOS switch reads a ratio of 0.002 at ss_cold, and the skews were judged by the ratio alone.
     - medium
     - No PMOS half, and func with a 0.7 ns reset at the skews as well.
     - doc/crossings.md, which runs func and reset_margin at the four skews.
   * - 26
     - Every corner. The preamplifier gain is 1.87 to 2.54 against a gain near four, so the latch's noise is referred through little more than half the gain and noise reads 0.51 mV at ss_hot on the extracted core. At a gain of four the off side's diode turns off in a 125 mV overdrive and its node slews.
     - high
     - A switch between pp and pn pulsed at each rising clk edge, with the gain from more bleed current or a narrow PMOS cross pair beside the diodes.
     - *open*: preamp_gain and noise at every corner, with func and the crossings.
   * - 27
     - tt and the fast corners, in both gain-4 trials. A pulse from three minimum inverters ended with 13 to 76 mV still at pp − pn after a −125 mV overdrive, so the threshold after −125 mV sat 0.78 to 2.0 mV from the one after +125 mV, and reset_margin read 7 of 8 at one to five corners.
     - high
     - The equaliser must finish at every corner, with a delay element that tracks less than a gate delay.
     - *open*: memory, reset_margin and power.
   * - 28
     - Every corner, consecutive strobes. The threshold after a −4 mV strobe sat 0.47 to 0.66 mV above the one after +4 mV, and 1.05 to 1.16 mV apart after ±125 mV strobes. The tester strobes from rest, so no trim row saw it.
     - high
     - A memory row of the project's own, the spread of the thresholds from rest and after ±4 mV and ±125 mV presets, at most 0.4 mV at every corner.
     - memory at every corner (girt/memory.py, tests/test_memory.py). It stays pending until the preamplifier's recovery is mended.
   * - 29
     - ss_hot. The delay at 2 mV is 0.88 ns on the extracted core, and a little off the benches' own conditions it reached 1.01 to 1.09 ns.
     - medium
     - Delay at 2 mV at most 0.85 ns at every corner on the extracted core, as a row of the project's own.
     - delay_margin at every corner, pending where it misses.
   * - 30
     - The flow puts an sg13g2_buf_8 on the test logic's dec input, about 8.6 fF more on outp than the benches' loads.
     - low
     - The harness loads outp with that buffer.
     - func, delay and every bench built on the harness. With the load the strobe after an overdrive missed func at ss_hot until the buffer was made faster (doc/notes/func-ss-hot-outp-load.md).
   * - 31
     - make pex ended with the delay bench alone.
     - low
     - make pex ends with func, delay and noise at tt on the extracted core.
     - make pex.
   * - 32
     - The output buffer's latch is two NOR gates, where the documents called it a NAND latch.
     - low
     - The documents name the NOR latch.
     - Reading of README, the datasheet and netlist/girt_outbuf.sp.
   * - 33
     - tt, every cycle. The equaliser's gates, drivers and delay switch about 0.11 to 0.13 pF, 80 to 95 µW, which takes the landed 1.52 mW to 1.60 to 1.62 mW. At 1.08 V pp sits near 0.35 to 0.5 V, where a PMOS switch half has little gate drive.
     - high
     - Size the switch from the equalising time constant it needs, NMOS first, feed a starved delay from vbn, and close the current budget with numbers before sizing.
     - *open*: power.
   * - 34
     - Every corner, worst at ss_hot. At a gain of four τ_pre is 0.27 to 0.31 ns, so only 90 to 94 % of the gain is there at the strobe after a pulse, while the noise bench reads its gains fully settled.
     - high
     - A settled-fraction row of the project's own, at least 0.95 at every corner with the 0.95 ns reset, and a capacitance budget at pp and pn.
     - preamp_settling at every corner (benches/settling.sp, which also prints the capacitance at pp and pn and τ_pre), pending where it misses.
   * - 35
     - tt and ss_hot. The ±4 mV part of the memory cannot live on pp − pn, which forgets a 4 mV preset within a reset, and a spread of the four preset thresholds misses the threshold from rest that the tester trims.
     - high
     - Find where the memory lives before sizing the fix, and add the threshold from rest to the spread.
     - doc/notes/output-buffer-memory.md, and memory, which includes the threshold from rest.
   * - 36
     - ss_hot. A strobe not resolved when clk rises leaves the last decision on outp, a hysteresis of about ±v_meta (0.57 mV) at the output that the memory row, read at x − y, does not see.
     - medium
     - The delay and error-probability rows hold it, with 0.75 ns at ss_hot as the aim.
     - delay_margin and error_probability, and the datasheet's known limits.
   * - 37
     - tt, offset. The sign-off runs every row on the extracted core, while the specification names the schematic for the offset rows. The schematic read 4.90 mV over the sign-off's 40 seeds and 5.29 mV over seeds 7 to 46 in make corners SEED=7.
     - medium
     - A row of the project's own, offset_sigma_schematic at most 5 mV at tt over 40 seeds on the schematic netlists, with 4 mV as the design aim.
     - offset_sigma_schematic (girt/offsets.py, tests/test_offsets.py) and make corners SEED=7, which now draw the seeds alike.
   * - 38
     - tt and ss_hot, consecutive strobes. The memory lived mostly in the output buffer. Each clk-gated PMOS stack left its middle node floating while clk was high and kicked the last decision back onto x and y when clk fell, and at tt the skewed inverters rested at their trip point and kept 80 mV of the history.
     - high
     - Each side is now a skewed NAND of its latch node and clk inverted, with its foot at the output, the node under the foot pulled to vss and the output held at vdd while clk is high, then an inverter into the NOR latch, so no buffer node floats or keeps the last decision. The trip point at least 80 mV above the reset level is a row of the project's own. The equaliser takes the preamplifier's part.
     - memory at every corner (the buffer's part is gone, doc/notes/output-buffer-memory.md), and buffer_trip_margin, which misses at tt and the fast corners because no static gate holds it there and still pulls down in time at the slow ones (doc/notes/buffer-trip-point.md).
   * - 39
     - tt, test low. Every flop and clock inverter of girt_test toggled at each strobe, and no bench counted it: 2.10 mW in all.
     - high
     - Clock gate on the frame logic, dec gated, no clock buffers on clk.
     - power (doc/notes/test-logic-power.md).
   * - 40
     - ff_hot, trim at 1.2 V. The drift row's 0.93 mV holds only for a trim at the corner's supply. One extracted sample drifts 1.05 mV.
     - low
     - The tester procedure and the row's label name the trim supply.
     - trim_drift, pending.
