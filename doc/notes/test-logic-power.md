# Power of the idle test logic

The power row holds the whole comparator, girt_test included, at tt with test low. The power bench (`python3 -m girt.power`, run by `signoff sim signoff/girt.toml power --corner tt`) runs the kit's OpenROAD flow on girt_test, turns its routed netlist and SPEF into a subcircuit of the kit's cells with each net's wiring capacitance (girt/gates.py), and simulates it on its own supply beside the analog girt with the extracted core.

## The fault

Before the clock gate, every flop of girt_test was clocked at every falling clk edge whatever test was, and with test low they reloaded zeros at each strobe. The flow maps each falling-edge flop onto a rising-edge sg13g2_dfrbpq with its own clock inverter, so the idle logic had 24 flops, 24 inverters and a two-level clock tree toggling at 500 MHz, and dec toggled the count's adder at every strobe. The bench read 1.51 mW for the analog girt and 0.59 mW for the logic, 2.10 mW in all against 1.6 mW. The benches had simulated the analog girt alone, and the test logic ran only through d_cosim, which draws no power.

Single cells at tt and 500 MHz give the scale of what an idle clock costs. The figures come from one transient of each cell alone with the kit's models, a scratch deck not kept in the repository.

| cell | load | power, µW |
|---|---|---|
| sg13g2_dfrbpq_1, D low | none | 9.7 |
| sg13g2_inv_1 | 5 fF | 5.2 |
| sg13g2_lgcp_1, GATE low | none | 7.3 |
| sg13g2_buf_4 | 30 fF | 37.9 |

## Attempts

Each row is one flow run of a trial RTL and configuration, measured by `python3 -m girt.power --results DIR` on that run's results at tt. The two rows with a gate for each register had a setup repair margin of 0.1 ns.

| design | idle logic, µW | setup / hold slack at slow, ns |
|---|---|---|
| no gate (as landed) | 588 | 0.038 / 0.069 |
| one sg13g2_lgcp_1 for the frame logic, stock clock tree | 286 | 0.196 / −0.190 |
| one gate for each register, tree on clk only | 214 | 0.105 / 0.031 |
| one gate for each register, no tree | 135 | 0.207 / 0.135 |
| one gate, tree on the gated clock only, dec gated (built) | 62 | 0.154 / 0.066 |

The stock clock tree undid most of the first gate. It buffered clk with three sg13g2_buf_4 for four sinks, and its latency balancing padded the ungated side with six more buffers to match the gated tree, all of them toggling at every strobe. The gated tree behind one gate also put the frame flops 0.85 ns behind the clk pin at the slow corner, against dec's minimum input delay of 0.13 ns, and hold repair could not insert its delay cells without costing more setup than the paths had. A gate for each register drove its seven or eight flops with no tree and no hold problem, but three gates and a third synchroniser flop still cost 135 µW idle.

## Fix

girt_test keeps a two-flop synchroniser and one sg13g2_lgcp_1 on the inverted clock. Its enable is test_sync or any frame flop still set, so after test falls the frame logic gets the one strobe that clears it and then stops. dec passes an AND gate with test_sync before the count's adder, so it stops toggling the logic while test is low. The flow builds a tree on the gated clock only and balances no latency (CTS_ARGS in flow/config.mk), so clk drives only the three clock inverters of the synchroniser and the gate. The frame logic behaves as before, strobe for strobe, in the logic bench, the reset test and the d_cosim frames test.

The bench reads 1.510 mW analog and 0.062 mW logic, 1.572 mW in all. The routed design holds 0.154 ns of setup and 0.066 ns of hold slack at its slow and fast corners. The routed netlist was also run through the frames test of tests/test_girt_test.py in Icarus with the kit's cell models, outside CI, for three seeds of 3000 strobes, with no mismatch. The Icarus reset test on the routed netlist shows one unknown tvalid in the time step where rst_n first falls, with and without the gate, because zero-delay cell models settle tout and tvalid in two steps. The RTL reset test, which gates CI, finds none.
