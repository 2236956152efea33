# Girt

Girt is the fine comparator for the second stage of a 10-bit, ±0.5 V two-step subranging ADC. The residue reaches it scaled four times, so it resolves 1.95 mV (half a scaled LSB) at 500 MS/s around a 0.6 V common mode. It is built on IHP SG13G2 with sg13_lv MOS at 1.2 V, over 1.08 to 1.32 V and -20 to 85 °C. Its offset is trimmed by a 7-bit current DAC at the preamplifier outputs, and a test mode counts decisions so that a production tester can find the trim code and measure what is left.

```
               pp, pn                     x, y                 outp, outn
 inp ──►┌────────────┐   ┌──────────────────────┐   ┌──────────────┐   ┌───────────┐
 inn ──►│ preamp     ├──►│ latch                ├──►│ outbuf       ├──►│ girt_test ├──► tout, tvalid
        │            │   │ followers, input pair│   │ clocked NAND │   │ (logic)   │◄── test, rst_n
        └────────────┘   │ reset switch         │   │ NOR latch    │   └───────────┘
              ▲          └──────────────────────┘   └──────────────┘
              └── trimdac ◄── trim0..6      ▲ clk          ▲ clk
 ibias ──► bias ── vbn, vbp to preamp, latch and trimdac
```

While clk is high the latch's reset switch holds x and y together and x - y follows the amplified input. The falling clk edge is the strobe. The latch regenerates, and the output buffer sets or resets its NOR latch only while clk is low, so the decision is held through the next reset. Each side of the buffer is a skewed NAND of its latch node and clk inverted, followed by an inverter. While clk is high the NAND's foot is off, a small PMOS holds its output at vdd and the node under the foot is pulled to vss, so no node of the buffer carries the last decision into the next strobe (doc/notes/output-buffer-memory.md).

## Results

The core (preamplifier, latch with its reset switch, output buffer) is drawn. Every bench of `signoff/girt.toml` simulates it from Magic's extraction, with the fingers that both halves share merged into one device each (`make merged`, see doc/notes/finger-merge-mismatch.md), beside the schematic trim DAC and bias. The one exception is offset_sigma_schematic, which simulates the schematic netlists under each sample's mismatch header, because the specification names the schematic for the offset rows. The figures below come from one clean-clone run of `.ci/run` (`make test`, so `signoff run signoff/girt.toml` and `signoff run signoff/girt_core.toml`) on commit 99cebc6. The analog circuits are those of the earlier runs on 8770a64, 7c2172c and d0cc369, which gave the same figures, and only the power and flow rows moved with the test logic's clock gate. Its table labels every figure of the kind-models configuration "on the schematic", but the cells netlist of each run holds the extracted core with its wiring capacitance. [doc/datasheet.md](doc/datasheet.md) sets them beside the schematic and the model. Everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| func, correct strobes of 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| delay at 2 mV, ns | ≤ 1.0 | 0.53 | 0.82 | 0.87 | 0.31 | 0.29 |
| noise, mV rms, two-phase estimate from .noise | ≤ 0.35 | **0.37** | 0.35 | **0.51** | 0.33 | **0.42** |
| offset sigma before trim, 40 seeds, mV | ≤ 5 | 3.61 | | | | |
| offset after trim, worst of 40 seeds, mV | ≤ 0.5 | 0.18 | 0.16 | 0.23 | 0.20 | 0.21 |
| largest trim step, mV | ≤ 0.5 | 0.38 | 0.35 | 0.47 | 0.34 | 0.43 |
| trim span from mid code down, mV | ≥ 18 | 23.4 | 21.0 | 28.7 | 21.0 | 26.9 |
| trim span from mid code up, mV | ≥ 18 | 23.0 | 20.6 | 28.2 | 20.7 | 26.5 |
| test-mode count at threshold + 4 mV | 64 | 64 | 64 | 64 | 64 | 64 |
| test-mode count at threshold - 4 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| power at mid code with the idle test logic, mW | ≤ 1.6 | 1.57 | | | | |
| model delay against the transistors at 2 mV, % | ≤ 15 | 1.5 | 1.1 | 1.1 | 0.9 | 3.2 |
| reset conductance, clk high, uS | > 0 | 6605 | 9605 | 6012 | 6939 | 4140 |
| reset conductance, clk low, uS | < 0 | -1038 | -1049 | -878 | -1209 | -1015 |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | |
| flow violations, setup and hold slack at slow and fast, ns | 0, ≥ 0, ≥ 0 | 0, 0.154, 0.066 | | | | |
| drift of a 27 °C trim made at the corner's supply, worst of 20 seeds, mV (stretch) | ≤ 1.0 | | 0.93 | 0.91 | 0.76 | 0.85 |
| error probability at 2 mV within 1.0 ns, model (stretch) | ≤ 1e-8 | | **3.4e-8** | **8.7e-4** | | |
| *the project's own rows* | | | | | | |
| preamplifier gain | 3.5 to 4.5 | **2.42** | **2.42** | **1.87** | **2.54** | **2.30** |
| func with a 0.7 ns reset | 8 | **7** | **7** | **6** | 8 | **7** |
| memory, spread of five thresholds, mV | ≤ 0.4 | **0.45** | 0.32 | **0.68** | 0.18 | **0.63** |
| preamplifier settled fraction at the strobe after an overdrive | ≥ 0.95 | 0.984 | 0.989 | 0.967 | 1.007 | 0.984 |
| delay at 2 mV with 15 % margin, ns | ≤ 0.85 | 0.53 | 0.82 | **0.87** | 0.31 | 0.29 |
| offset sigma before trim on the schematic, 40 seeds, mV | ≤ 5 | **5.04** | | | | |
| output buffer trip point above the reset level, mV | ≥ 80 | **26** | 126 | 101 | **-48** | **-84** |
| reset switch ratio g_sw/(g_m/2) | ≥ 1.5 | 7.4 | 10.2 | 7.8 | 6.7 | 5.1 |
| reset switch overdrive at balance, mV | ≥ 150 | 232 | 246 | 274 | 199 | 215 |
| bias lines against 20 uA, worst, % | ±2 | -0.11 | -0.84 | -0.55 | 0.27 | 0.48 |
| model trim step, mV | ≤ 0.5 | 0.36 | | | | |

Figures in bold miss their limit. `signoff/girt_core.toml` ends SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match, and the locked delay row on the drawn core at the five corners, from Magic's own netlist (0.29 to 0.87 ns). The other headroom margins are met at every corner. All four planted faults are caught: the narrow reset switch by reset_hold on the extracted core, the input-finger swap by LVS, the DAC unit mirror drawn twice as wide by trim_step and by the model's trim step, and the 63-strobe frame by the logic bench.

The output buffer no longer remembers the last decision. On the extracted core the threshold after a −4 mV preset strobe lies 0.04 to 0.06 mV from the one after +4 mV at every corner, against 0.47 to 0.66 mV on the schematic before, and what the memory row still sees comes from the ±125 mV presets, which the preamplifier and its followers do not recover from within a reset (doc/notes/output-buffer-memory.md). The buffer's skewed gates cannot keep their trip point 80 mV above the reset level at tt and the fast corners and still pull down in time at the slow ones (doc/notes/buffer-trip-point.md). The benches now load outp with the test logic's sg13g2_buf_8 as the flow places it, which the buffer was made faster for (doc/notes/func-ss-hot-outp-load.md).

The preamplifier gain stays near 2.4, because every variant with more gain lost the strobe after a 125 mV overdrive, and the noise bound, the memory and the schematic offset follow it (doc/notes/preamp-gain-recovery.md and noise-two-phase.md). Power is 1.57 mW, of which the analog girt with its bias current draws 1.51 mW and the idle test logic 0.06 mW. The power bench simulates girt_test from the kit's OpenROAD flow, its routed netlist on the kit's cells with each net's wiring capacitance, on its own supply beside the analog girt with test low. With test low the logic's frame flops are clock-gated and dec is stopped at its first gate, so only the two synchroniser flops, the gate and their clock inverters toggle (doc/notes/test-logic-power.md). The analog part stays above the 1.5 mW aimed for, because the tails that the bias repair cut by 15 % had to be restored for the overdrive strobe at ss_hot. The crossings of corner, supply and temperature outside CI are in [doc/crossings.md](doc/crossings.md), from the previous output buffer, and were not rerun.

offset_sigma_schematic draws seeds 1 to 40 under the sign-off tool's sample headers. `make corners SEED=7` writes the same header line for line, so it draws seeds 7 to 46 of the same sequence, and seed N is the same circuit in both (seeds 1, 2 and 7 to 10 gave identical offsets). `make corners SEED=1` repeats the row's 40 seeds.

The last clean-clone run of `.ci/run` (a clone beside ../shared, `/usr/bin/time -v bash .ci/run` with an empty HOME and nothing else running, on commit 99cebc6) took 13 minutes 21 seconds of wall time on eight cores and 88 minutes of CPU, against a budget of 100 core-minutes. The power bench now runs the OpenROAD flow a second time and simulates the logic's transistors, about 4.4 core-minutes of it. The runs on d0cc369, 7c2172c and 8770a64 before it took 73, 59 and 69 minutes of CPU, so the machine's state moves the figure by about 20 %. The tester rows still dominate it. Their 200 trims, 80 drift searches (40 of them sharing the 27 °C trim of the other corner), 40 offset searches on each netlist, 5 memory searches and 5 test-mode trims make about 6,300 decisions. Each tester session and the trim DAC bench take their nodesets from one operating point at their start, so an operating point converges in about 40 Newton iterations where gmin stepping from scratch took some 160 (about 260 with the failing first Newton attempt, which is now skipped), and the points found are the same to about 1e-10 V (doc/notes/ci-cpu-budget.md).

## Layout

![girt_core](doc/girt_core_layout.png)

`layout/girt_core.py` draws girt_core from the kit's sg13g2 PCells, 43.8 µm by 98.7 µm. The whole core is a mirror image about the reset switch, so x and y see the same devices and wires (26.5 and 26.4 fF of extracted wiring). From bottom to top it holds the latch tail, the preamplifier tail, the input pair, the loads and followers, the latch and the output buffer, whose two rows hang from the channel between them so that the small devices reach it on short stubs. The input pair is common centroid (ABBA in two-finger units) with a dummy at each end. Every device size sits in one table at the top of the script, and every port, x and y included, is labelled on metal.

## Getting started

`signoff` is a tool this project needs. It supplies the kit's models, corners and mismatch seeds to every bench, extracts the drawn core, and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
make typ     # the whole comparator at tt with a 2 mV input: delay and decision
make test    # the unit tests, then signoff run on signoff/girt.toml and signoff/girt_core.toml
```

`make test` is the test command, and CI runs it through `.ci/run`. It needs ngspice, Verilator, Icarus Verilog, KLayout, Magic, Netgen, Yosys, OpenROAD with the kit's ORFS flow under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and `signoff` on the path, and pytest and scipy, which `.ci/run` installs.

| target | what it does |
|---|---|
| `make layout` | draws girt_core into build/layout/girt_core.gds |
| `make merged` | draws it, extracts it with Magic and merges the fingers that both halves share (girt/pex_merge.py), the netlist that signoff/girt.toml simulates |
| `make pex` | the kit's DRC, Magic's extraction, LVS and the delay bench on the drawn core (signoff/girt_core.toml), then func, delay and noise at tt in the whole comparator on the extracted core |
| `make layout-png` | redraws the layout picture |
| `make model CORNER=ff_hot VIN=2e-3` | the model's block runs at one corner, then its delay and error probability at VIN above the threshold |
| `make datasheet-plots` | the datasheet's plots in doc/plots, from the last `signoff run signoff/girt.toml` |
| `make memory-nodes CORNER=tt` | the memory bench's five thresholds on the schematic, then the levels of NODES at the test strobe of each history (doc/notes/output-buffer-memory.md) |
| `make noise-check CORNER=ss_hot` | the comparator in transient with seeded device noise sources, counted and fitted with the probit, outside CI (doc/notes/noise-transient.md) |
| `make corners`, `make trim CORNER=ss_cold`, `make crossings`, `make decide-check`, `make devices` | longer sweeps outside CI (doc/crossings.md comes from `make crossings`) |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| inp, inn | input | residue, common mode 0.6 V, differential range ±150 mV, driven through 100 Ω. It must hold from the falling clk edge until clk rises, and may change from then |
| clk | input | 500 MHz, 50 % duty, 50 ps edges through 100 Ω, the falling edge strobes |
| ibias | input | 20 µA sourced from vdd, counted in the power |
| trim0 to trim6 | input | trim code, static CMOS levels, 64 is mid scale, a higher code raises the threshold |
| outp, outn | output | NOR latch outputs, outp high when inp > inn at the strobe, each loaded by two sg13g2_nand2_1 inputs and 10 fF, and outp also by the test logic's sg13g2_buf_8 as the flow places it |
| test, rst_n | input | test-mode enable (asynchronous, synchronised inside) and active-low reset of the test logic |
| tout, tvalid | output | test-mode count, MSB first, one bit a strobe while tvalid is high |

The input must not move during regeneration because the latch's input pair keeps driving x and y until clk rises. With +2 mV at the strobe and a step to -125 mV 50 ps later, the comparator decides low.

## Test mode

With test high, girt_test repeats a 71-strobe frame. It counts the ones among 64 decisions, sampling outp at each falling clk edge (a full period after that decision's strobe), then shifts the count (0 to 64) out on tout during the next seven strobes with tvalid high. The testmode bench runs it inside ngspice through d_cosim with Verilator, after the tester procedure has found the trim code. With test low, the frame logic is cleared and then its clock is stopped by the kit's clock gate (sg13g2_lgcp_1 on the inverted clk), and an AND gate holds dec away from the count, so the idle logic draws about 62 µW at tt.

The tester procedure in `girt/tester.py` decides at codes 0 and 127 with zero input, orients a binary search from them and ends on two adjacent codes that bracket the threshold. It measures the threshold of both codes by bisection on the input to 20 µV, and keeps the code with the smaller residual. The search has already decided both codes at zero input, so each threshold search steps away from zero only on the side that decision points to, doubling its step until the decision changes. The drift row's cold and hot corners of one process and supply share one trim at 27 °C, as a part trimmed once and measured at both temperatures. Each decision is one transient of benches/decide.cir in a single ngspice process a seed, stopped once clk is low, the outputs have settled and the latch has split the same way. The process takes the deck's nodesets from one operating point at its start, so every decision's operating point converges in a few dozen Newton iterations instead of some 160 of gmin stepping, to the same point within about 1e-10 V. `make decide-check` compares it decision by decision with the longer deck it replaced, on the same seeds.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one block a file, as SPICE subcircuits, with girt_core.sp and girt.sp as the levels above |
| layout/ | the script that draws girt_core |
| benches/ | ngspice decks, the shared harness, the tester's one-strobe fragment and the logic testbenches in logic/ |
| rtl/ | girt_test in SystemVerilog and its d_cosim wrapper |
| girt/ | the tester procedure, the ngspice driver, the model, the probit fit, the test-mode, memory, power and logic benches, the flow netlist's conversion to SPICE, the offset sweep and its schematic bench, the finger merge, the plots, the crossings run and the decision-deck check |
| flow/ | the OpenROAD flow script for girt_test, its SDC and configuration |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, stand-in blocks in cases/ and the planted faults in faults/ |
| doc/ | the design review table, the crossings record and notes on each design failure met |
