# Girt fine comparator

Girt is the fine comparator for the second stage of a 10-bit, ±0.5 V two-step subranging ADC on IHP SG13G2 (sg13_lv MOS, 1.2 V). The residue reaches it scaled four times, so it must resolve 1.95 mV, half a scaled LSB, at 500 MS/s around a 0.6 V common mode. Its offset is trimmed by a 7-bit current DAC at the preamplifier outputs, and a test mode counts its decisions so that a production tester can find the trim code and measure what is left.

![girt_core layout](girt_core_layout.png)

The drawn core (preamplifier, latch with its reset switch and output buffer) is 43.8 µm by 98.7 µm. The trim DAC, the bias and the test logic sit beside it.

## Operation

While clk is high the preamplifier (gain about 2.4) drives the latch through two source followers, and the reset switch holds the latch nodes x and y together, so x − y follows the amplified input. The falling clk edge is the strobe. The switch opens and the latch regenerates from the imbalance it holds. Each side of the output buffer is a skewed NAND of its latch node and clk inverted, whose trip point lies above the balance point at the typical and slow corners. While clk is high its foot is off and a small PMOS holds its output at the supply, so it can only fall while clk is low, and an inverter behind it sets or resets a NOR latch. The decision on outp and outn is therefore held through the next reset, outp and outn are never high together, and no node of the buffer carries a decision into the next strobe.

| quantity | value |
|---|---|
| clock | 500 MHz, 50 % duty, 50 ps edges, the falling edge strobes |
| input common mode | 0.6 V, differential range ±150 mV |
| input | must hold from the strobe until clk rises, because the latch's input pair drives x and y during regeneration |
| decision | outp high when inp > inn at the strobe |
| delay, strobe to output at 2 mV | 1.0 ns at most at every corner, figures below |
| supply | 1.2 V, 1.08 to 1.32 V, −20 to 85 °C |
| bias | 20 µA into ibias, sourced from vdd |
| power at mid code, tt, test logic idle | 1.6 mW at most |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| inp, inn | input | residue, driven through 100 Ω |
| clk | input | strobe clock, driven through 100 Ω |
| ibias | input | 20 µA from vdd |
| trim0 to trim6 | input | trim code, static CMOS levels. Code 64 is mid scale and a higher code raises the threshold |
| outp, outn | output | held decision, each loaded by two sg13g2_nand2_1 inputs and 10 fF of wire, and outp also by the test logic's sg13g2_buf_8 |
| test | input | test-mode enable, asynchronous, synchronised inside by two flops |
| rst_n | input | active-low asynchronous reset of the test logic |
| tout, tvalid | output | test-mode count, MSB first, one bit a strobe while tvalid is high |

## Test mode and trim

With test high, the test logic repeats a 71-strobe frame. It counts the ones among 64 decisions, sampling outp at each falling clk edge, that is a full period after the decision's own strobe. Then it shifts the count (0 to 64, seven bits) out on tout during the next seven strobes with tvalid high. The frame restarts as soon as the last bit has gone out, and dropping test clears the count and both outputs. Once they are clear, the kit's clock gate stops the frame logic's clock and an AND gate holds dec away from the count, so with test low only the two synchroniser flops and the gate are clocked.

| frame strobe | tout | tvalid |
|---|---|---|
| 0 to 63 | 0 | 0 (count in progress) |
| 64 to 70 | count bit 6 down to bit 0 | 1 |

A production tester trims each part at 27 °C and at the supply it will run at, with the input held at zero:

1. Decide at codes 0 and 127. If both decide the same way, the offset lies outside the trim span and the part fails.
2. Binary search between them with one decision a code, always keeping one end that decides high and one that decides low. This ends on two adjacent codes even if the DAC is not monotonic.
3. Find the threshold of both codes by bisection on the input to 20 µV. Each search starts from the decision already made at zero and looks only on the side it points to.
4. Keep the code with the smaller residual.

With the comparator's noise, each decision is a count over a frame rather than a single strobe, and `girt/probit.py` fits counts at several inputs to an offset and a noise sigma. On transistors in ngspice, which are silent in transient, the search reads one decision a code, and the test mode reads 64 at +4 mV above the threshold and 0 at −4 mV.

![counts and probit fit](plots/probit.png)

![threshold against code](plots/threshold_code.png)

![offset before and after trim](plots/trim.png)

## Model

`girt/model.py` predicts the delay and the error probability from block runs at one corner:

t_d(v) = t_0 + τ·ln(V_trip/(G·|v|)), v_meta = (V_trip/G)·exp(−(1.0 ns − t_0)/τ), P(v) = Φ((v_meta − v)/σ_n)

Here v is the input above the threshold, and v_meta is the smallest input that resolves within 1.0 ns. t_0 is the time from the clk edge at half supply to the clk level at which the reset conductance changes sign (reset bench). G = A_t + A_r and σ_n come from the two-phase noise estimate (noise bench). τ is the growth time of x − y from 5 to 50 mV after a 1.5 mV strobe that follows a −2 mV decision (regeneration bench), and V_trip carries x − y along that exponential from t_0 to the output's half-supply crossing in the same run. It is a fitted extrapolation rather than a voltage found on any node. The offset at mid code and the trim step come from the DAC bench. `make model CORNER=ff_hot VIN=2e-3` prints the delay and the error probability at one corner and input.

![delay against input](plots/delay.png)

## Results

Each figure names its run. *Extracted* is the clean-clone run of `.ci/run` on commit 99cebc6 (`signoff run signoff/girt.toml`), which simulates the drawn core from Magic's extraction with its shared fingers merged, beside the schematic trim DAC and bias. Its analog figures are the same as those of the earlier run on 8770a64. *Schematic* is `signoff sim signoff/girt.toml BENCH --schematic --corner C` on the same circuits. *Model* is the model bench (`python3 -m girt.model bench` through signoff), whose parameters come from block runs on the netlist named. The test-mode, trim, drift, memory and logic rows ran on the extracted core only.

| quantity | run | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| correct strobes of 8 (func) | extracted | 8 | 8 | 8 | 8 | 8 | 8 |
| | schematic | | 8 | 8 | 8 | 8 | 8 |
| delay at 2 mV, ns | model, extracted blocks | | 0.536 | 0.831 | 0.879 | 0.304 | 0.282 |
| | extracted | ≤ 1.0 | 0.528 | 0.822 | 0.869 | 0.306 | 0.291 |
| | model, schematic blocks | | 0.496 | 0.737 | 0.787 | 0.286 | 0.269 |
| | schematic | | 0.486 | 0.729 | 0.776 | 0.287 | 0.275 |
| model delay error, % | extracted | ≤ 15 | 1.5 | 1.1 | 1.1 | 0.9 | 3.2 |
| | schematic | | 2.2 | 1.1 | 1.4 | 0.4 | 1.9 |
| noise, two-phase estimate, mV rms | extracted | ≤ 0.35 | **0.37** | 0.35 | **0.51** | 0.33 | **0.42** |
| | schematic | | **0.39** | **0.37** | **0.54** | 0.35 | **0.44** |
| error probability at 2 mV within 1.0 ns (model, stretch) | extracted blocks | ≤ 1e-8 | | **3.4e-8** | **8.7e-4** | | |
| offset sigma before trim, 40 seeds, mV | extracted | ≤ 5 | 3.61 | | | | |
| | schematic | ≤ 5 | **5.04** | | | | |
| offset after trim, worst of 40 seeds, mV | extracted | ≤ 0.5 | 0.18 | 0.16 | 0.23 | 0.20 | 0.21 |
| largest trim step, mV | extracted and schematic | ≤ 0.5 | 0.38 | 0.35 | 0.47 | 0.34 | 0.43 |
| mean trim step, mV | model | | 0.36 | 0.33 | 0.45 | 0.33 | 0.42 |
| trim span down from mid code, mV | extracted and schematic | ≥ 18 | 23.4 | 21.0 | 28.7 | 21.0 | 26.9 |
| trim span up from mid code, mV | extracted and schematic | ≥ 18 | 23.0 | 20.6 | 28.2 | 20.7 | 26.5 |
| test-mode count at +4 mV and −4 mV | extracted | 64 and 0 | 64, 0 | 64, 0 | 64, 0 | 64, 0 | 64, 0 |
| drift of a 27 °C trim made at the corner's supply, worst of 20 seeds, mV (stretch) | extracted | ≤ 1.0 | | 0.93 | 0.91 | 0.76 | 0.85 |
| memory, spread of five thresholds, mV | extracted | ≤ 0.4 | **0.45** | 0.32 | **0.68** | 0.18 | **0.63** |
| settled fraction at the strobe after an overdrive | extracted | ≥ 0.95 | 0.984 | 0.989 | 0.967 | 1.007 | 0.984 |
| power at mid code with the idle test logic, mW | extracted | ≤ 1.6 | 1.57 | | | | |
| | schematic | | 1.56 | 1.26 | 1.31 | 1.84 | 1.92 |
| reset conductance, clk high, µS | extracted | > 0 | 6605 | 9605 | 6012 | 6939 | 4140 |
| reset conductance, clk low, µS | extracted | < 0 | −1038 | −1049 | −878 | −1209 | −1015 |

Figures in bold miss their limit. The trim DAC and its bench are schematic in both runs and the DC figures of the core agree to four digits, so the step and span rows are the same on both. Power is held at tt only, and the schematic row shows the other corners for reference. Both power rows include the idle test logic, its routed netlist from the kit's OpenROAD flow on the kit's cells, which draws 62 µW at tt on the extracted run and 49 to 81 µW over the corners on the schematic runs. The logic bench found no failure in 17,592 strobes with the model's offset and noise at tt, and the reset test no unknown output. The test logic routes through the kit's OpenROAD flow with no violation, a worst setup slack of 0.154 ns and a worst hold slack of 0.066 ns over its slow and fast corners with a 5 % derate. dec's minimum input delay in the flow, 0.13 ns, lies under the fastest strobe-to-outp delay of the drawn core, 0.155 ns (outp falling at ff_cold with a 150 mV input, a run of the delay deck outside CI).

The memory bench finds the threshold of a strobe from rest and of a strobe after a preset strobe at +4, −4, +125 and −125 mV, each decided at x − y just before clk rises. On the extracted core:

| threshold, mV | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| from rest | 0.305 | 0.305 | 0.383 | 0.273 | 0.320 |
| after +4 mV | 0.335 | 0.315 | 0.413 | 0.303 | 0.350 |
| after −4 mV | 0.275 | 0.275 | 0.353 | 0.263 | 0.290 |
| after +125 mV | 0.080 | 0.135 | 0.038 | 0.183 | 0.010 |
| after −125 mV | 0.530 | 0.455 | 0.718 | 0.363 | 0.635 |

The preamplifier's capacitance at pp is 143 fF at tt and 155 fF at ss_hot, and its time constant 139 and 148 ps (settling bench, extracted core).

The model's parameters at each corner, from the same clean-clone run:

| corner | τ, ps | G | t_0, ps | offset at mid code, mV | σ_n, mV | v_meta, mV |
|---|---|---|---|---|---|---|
| tt | 60.3 | 3.10 | −18.1 | 0.189 | 0.373 | 0.0008 |
| ss_cold | 62.8 | 2.85 | −16.3 | 0.174 | 0.348 | 0.124 |
| ss_hot | 80.4 | 2.38 | −15.7 | 0.234 | 0.514 | 0.390 |
| ff_cold | 47.9 | 3.22 | −20.3 | 0.170 | 0.330 | 0.0000 |
| ff_hot | 59.5 | 3.23 | −20.2 | 0.215 | 0.421 | 0.0000 |

A negative t_0 means the reset conductance changes sign before clk reaches half supply.

## Known limits

- **Noise.** The two-phase estimate reads 0.33 to 0.51 mV against 0.35 mV, over the limit at tt, ss_hot and ff_hot. The latch's noise is referred through a preamplifier gain of 1.9 to 2.5, not the four the plan aimed at, because every variant with more gain lost the strobe after a 125 mV overdrive.
- **Noise in transient.** With seeded device noise sources in a transient (`make noise-check`, doc/notes/noise-transient.md), the probit fit of the counts gives 0.369 ± 0.045 mV at ss_hot and 0.273 ± 0.033 mV at tt. That lies within one standard error of the root-sum-square estimate (0.403 and 0.296 mV) and more than three below the row's sum (0.513 and 0.375 mV), so the row's figure is likely pessimistic. That run predates the present output buffer and was not repeated.
- **Memory.** After a strobe at ±125 mV the next threshold moves by up to ±0.34 mV at ss_hot on the extracted core, a spread of 0.68 mV with the threshold from rest, because the preamplifier and its followers do not recover from the overdrive within a reset. After ±4 mV strobes the threshold moves by 0.01 to 0.03 mV, slightly against the last decision. The tester's searches strobe once from rest, so the trim and offset rows do not see this, but the test mode and the ADC decide every sample after another.
- **Held output below v_meta.** The output buffer sets its latch only while clk is low, so a strobe that has not resolved when clk rises leaves the last decision on outp. At ss_hot an input within 0.39 mV of the threshold does not resolve within 1.0 ns (the model's v_meta), so such a strobe repeats the last decision at the output, a hysteresis of about ±0.4 mV that the encoder and girt_test see and the memory row, read at x − y, does not.
- **Error probability.** At ss_hot the 2 mV delay of 0.87 ns leaves little time, and with σ_n of 0.51 mV the model gives 8.7e-4 at 2 mV within 1.0 ns. At ss_cold it gives 3.4e-8.
- **Reset time.** With the reset phase cut to 0.7 ns, the strobes after a 125 mV overdrive decide wrong at four corners (6 or 7 of 8 correct). At the 0.95 ns of a 500 MHz clock with 50 ps edges every strobe is correct.
- **Offset and the mismatch model.** The kit draws one length and width error for each device line, however many fingers it has. The schematic's multi-finger lines give an offset sigma of 5.04 mV over seeds 1 to 40, over the 5 mV limit, and the extracted core, where every matched finger has its own line, 3.61 mV. A production lot may sit between the two.
- **Trip point of the output buffer.** Its skewed gates' trip point lies 26 mV above the reset level of x and y at tt and 48 to 84 mV below it at the fast corners, against the 80 mV above that the plan asks. Their outputs are held at the supply through the reset, so it costs no memory, but at the fast corners both gates start to fall at each strobe until the losing node has fallen, and a pair of keepers holds the losing side up (doc/notes/buffer-trip-point.md).
- **Drift.** The trim DAC's unit current is mirrored from the bias, so the step does not track the preamplifier's g_m. Trimmed at 27 °C and at the corner's own supply, the extracted core drifts by up to 0.93 mV at ss_cold. A part trimmed at 1.2 V and run at 1.32 V and 85 °C drifts past 1.0 mV, and so does the schematic at ss_hot even when trimmed at 1.08 V, so the stretch row is not met in general.
