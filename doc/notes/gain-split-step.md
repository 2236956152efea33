# The step check does not confirm A_t/A_r

The plan checks the split of the gain between the phases with a step at the strobe: with the input stepped from v1 to v2, the decision should flip where v2/v1 = -A_t/A_r. The split bench finds that ratio by bisection and prints it beside A_t/A_r from the two .ac runs. On the schematic it reads -17.5 against 0.48 at tt and -12.1 against 0.26 at ss_hot (`signoff sim signoff/girt.toml split --corner C`), so v2 must be 35 to 45 times larger than the gains predict.

The step reaches the latch late. The preamplifier's output pole (1.3 GHz) and the followers' (about 2 GHz) delay it, and the reset conductance changes sign at clk = 1.14 V, only a few picoseconds into the falling edge, so the old input still drives the latch for a while after the switch lets go. With an instant stand-in preamplifier the same deck read -2.9 on an earlier netlist, and with the step moved to the point where the conductance changes sign, -1.8. The noise estimate itself uses the DC gains with the input held through each phase, so it is not affected, but a step at the input cannot verify the split. A check that drives the latch inputs directly would.
