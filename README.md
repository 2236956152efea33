# Girt

Girt is the fine comparator for the second stage of a 10-bit, ±0.5 V two-step subranging ADC. The residue reaches it scaled four times, so it resolves 1.95 mV (half a scaled LSB) at 500 MS/s around a 0.6 V common mode. It is built on IHP SG13G2 with sg13_lv MOS at 1.2 V, over 1.08 to 1.32 V and -20 to 85 °C. Its offset is trimmed by a 7-bit current DAC at the preamplifier outputs, and a test mode counts decisions so that a production tester can find the trim code and measure what is left.

```
               pp, pn                     x, y                 outp, outn
 inp ──►┌────────────┐   ┌──────────────────────┐   ┌──────────────┐   ┌───────────┐
 inn ──►│ preamp     ├──►│ latch                ├──►│ outbuf       ├──►│ girt_test ├──► tout, tvalid
        │            │   │ followers, input pair│   │ inverters,   │   │ (logic)   │◄── test, rst_n
        └────────────┘   │ reset switch         │   │ gated SR     │   └───────────┘
              ▲          └──────────────────────┘   └──────────────┘
              └── trimdac ◄── trim0..6      ▲ clk          ▲ clk
 ibias ──► bias ── vbn, vbp to preamp, latch and trimdac
```

While clk is high the latch's reset switch holds x and y together and x - y follows the amplified input. The falling clk edge is the strobe. The latch regenerates, and the output buffer sets or resets its SR latch only while clk is low, so the decision is held through the next reset.

## Results

This is the first cut of the whole comparator on schematic transistors with estimated wire loads. Every figure below comes from the schematic, made by `signoff run signoff/girt.toml` (through `make test`) in a clean clone. Nothing has been drawn or extracted yet, so no row is signed off, and everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| func, correct strobes of 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| delay at 2 mV, ns | ≤ 1.0 | 0.45 | 0.73 | 0.83 | 0.28 | 0.35 |
| noise, mV rms, estimate from .noise | ≤ 0.35 | **0.44** | **0.52** | **0.80** | 0.31 | **0.42** |
| offset sigma before trim, 40 seeds, mV | ≤ 5 | 3.63 | | | | |
| offset after trim, worst of 40 seeds, mV | ≤ 0.5 | 0.20 | 0.20 | 0.23 | 0.18 | 0.23 |
| largest trim step, mV | ≤ 0.5 | 0.40 | 0.35 | 0.47 | 0.37 | 0.47 |
| trim span from mid code down, mV | ≥ 18 | 24.7 | 21.2 | 28.9 | 22.9 | 29.4 |
| trim span from mid code up, mV | ≥ 18 | 24.3 | 20.8 | 28.5 | 22.6 | 28.9 |
| test-mode count at threshold + 4 mV | 64 | 64 | 64 | 64 | 64 | 64 |
| test-mode count at threshold - 4 mV | 0 | 0 | 0 | 0 | 0 | 0 |
| power at mid code, mW | ≤ 1.6 | 1.58 | | | | |
| reset conductance, clk high, uS | > 0 | 2191 | 3251 | 3048 | 1602 | 1462 |
| reset conductance, clk low, uS | < 0 | -1040 | -992 | -837 | -1273 | -1065 |
| drift of a 27 C trim, worst of 20 seeds, mV (stretch) | ≤ 1.0 | | 0.70 | **1.13** | 0.52 | 0.77 |

Figures in bold miss their limit. The delay and noise rows bind on extracted transistors, which are not available until the core is drawn. Model agreement, the error probability, the logic bench and reset test and the OpenROAD flow are not built yet and have no figure. The project's own headroom rows (an operating-point margin for every stack) are met at all five corners except the reset switch's gate overdrive, which is 60 to 94 mV against 150 mV. The trim bench reports 0.65 to 1.11 s of CPU for one decision, and the whole `signoff run` takes about 18 minutes on eight cores.

## Getting started

`signoff` is a tool this project needs. It supplies the kit's models, corners and mismatch seeds to every bench, and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

```
make typ     # the whole comparator at tt with a 2 mV input: delay and decision
make test    # the unit tests and signoff run on every configuration in signoff/
```

`make test` is the test command, and CI runs it through `.ci/run`. It needs ngspice, Verilator, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT and `signoff` on the path, and pytest, which `.ci/run` installs. `make corners`, `make trim CORNER=ss_cold` and `make devices` run the longer sweeps. `make pex` and `make model` stop with "not built yet".

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| inp, inn | input | residue, common mode 0.6 V, differential range ±150 mV, driven through 100 Ω. It must hold from the falling clk edge until clk rises, and may change from then |
| clk | input | 500 MHz, 50 % duty, 50 ps edges through 100 Ω, the falling edge strobes |
| ibias | input | 20 µA sourced from vdd, counted in the power |
| trim0 to trim6 | input | trim code, static CMOS levels, 64 is mid scale, a higher code raises the threshold |
| outp, outn | output | gated SR latch outputs, outp high when inp > inn at the strobe, each loaded by two sg13g2_nand2_1 inputs and 10 fF |
| test, rst_n | input | test-mode enable (asynchronous, synchronised inside) and active-low reset of the test logic |
| tout, tvalid | output | test-mode count, MSB first, one bit a strobe while tvalid is high |

The input must not move during regeneration because the latch's input pair keeps driving x and y until clk rises. With +2 mV at the strobe and a step to -125 mV 50 ps later, the comparator decides low.

## Test mode

With test high, girt_test repeats a 71-strobe frame. It counts the ones among 64 decisions, sampling outp at each falling clk edge (a full period after that decision's strobe), then shifts the count (0 to 64) out on tout during the next seven strobes with tvalid high. The testmode bench runs it inside ngspice through d_cosim with Verilator, after the tester procedure has found the trim code.

The tester procedure in `girt/tester.py` decides at codes 0 and 127 with zero input, orients a binary search from them and ends on two adjacent codes that bracket the threshold. It measures the threshold of both codes by bisection on the input, widening its range until the two ends decide differently, and keeps the code with the smaller residual.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one block a file, as SPICE subcircuits, with girt_core.sp and girt.sp as the levels above |
| benches/ | ngspice decks, the shared harness and the tester's one-strobe fragment |
| rtl/ | girt_test in SystemVerilog and its d_cosim wrapper |
| girt/ | the tester procedure and the test-mode bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and notes on each design failure met |
