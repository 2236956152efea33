# The CI run's CPU time

A clean-clone run of `.ci/run` must stay under 100 core-minutes. The latest run took 88 core-minutes (13:21 of wall time on eight cores, commit 99cebc6), with the power bench's second flow run and its transistor-level test logic, about 4.4 core-minutes. The runs before it took 69, 59 and 73 core-minutes (10:12, 8:58 and 10:54, commits 8770a64, 7c2172c and d0cc369, the same figures), after the operating points below were made cheaper. It took 247 once every bench ran on the extracted core. With the changes below it took 112 (18 minutes 37 seconds on eight cores) and then, on the same benches and searches, 98 (16 minutes 27 seconds), both with `/usr/bin/time -v bash .ci/run`, an empty HOME and nothing else running. The budget is met, with no margin, and the machine's state moves the figure by about 14 %.

## Where it went in the 112-minute run

The tester rows make about 5,500 decisions: 200 trims at the five corners, 80 drift searches, 40 offset searches and 5 test-mode trims. Each decision is one transient of the decision deck, stopped once the decision is final, and costs 0.58 to 0.93 s of CPU with eight runs at once (ss_cold is the slowest, because its output buffer is slow and the run goes on until the outputs settle). That is about 65 of the 112 minutes of the slower run. The test-mode frames take about 8, the deck benches about 10 (both estimated from single runs), and the model, logic, flow, faults, layout, extraction and tests the rest.

## What was tried

| attempt | result |
|---|---|
| decision deck read at 2.45 ns with an early stop, in place of 2.9 ns | kept, 2x faster, and `make decide-check` found every decision alike on 24 seeds |
| steps of up to 40 ps in the decision deck | dropped: thresholds moved by 0.5 to 4 uV and 2 of 9 seeds changed a trim decision, so the deck would not decide exactly as before |
| every parallel finger of the extracted core merged | dropped: the kit's per-line length error then rules the offset, which read 5.36 mV against 5 mV (doc/notes/finger-merge-mismatch.md) |
| only the fingers that both halves share merged | kept, 188 devices down to 84, a decision 1.07 s down to 0.61 s at ss_hot |
| the drift row's cold and hot corners share one 27 C trim | kept, 40 of 80 trims saved |
| each threshold searched from the decision already made at zero, on one side only | kept, 25 decisions a trim down to 21 |
| the two codes' thresholds bisected in turn, stopping on the worse one once the better is certain | kept, 21 down to about 18, with the same code and residual as before on every seed |
| test-mode frames with steps of up to 50 ps | kept, a quarter off the frames |

## What is left

The decision deck must decide exactly as it does, so its steps and tolerances stay. The harness must load the outputs with the real NAND2 gates, and the trim DAC, bias and gates add 66 devices to the core's 84 in every decision. The counts are set by the specification (40 seeds at five corners for the trim, 20 at four for the drift). The CPU time also depends on how many runs share the machine: a trim at tt cost 0.55 s a decision with four runs at once and 0.61 to 0.71 s with eight to ten. On two cores the run would take about an hour.

## Operating points

The output buffer with its clocked gates made every operating point of the comparator fail its first Newton attempt: ngspice spent about 100 iterations on it, then found the point by gmin stepping in some 160 more, where the earlier buffer's converged at once. A decision's transient and every threshold of the trim DAC bench start from one. Two changes took most of that back, and neither moves a decision:

| change | result |
|---|---|
| `option noopiter` in every tester session, so gmin stepping starts at once | 257 iterations down to 156, the same point to the last digit printed |
| nodesets from one operating point at the start of each tester session and of the trim DAC bench, set with alterparam and a reset (benches/nodesets.cir) | 43 iterations an operating point after a reset that costs about 0.4 s of CPU, the same point to about 1e-10 V; the trim DAC bench runs in 17 s instead of 50 s at tt |

Six trims at three corners and three offset searches gave the same codes and residuals with and without the nodesets, and two trims at ss_cold the same with and without noopiter. CPU times on this machine moved by up to a factor of two between identical runs while the work was done, so the iteration counts, not the times, decided each change.
