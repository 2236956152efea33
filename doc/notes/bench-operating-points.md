# Two bench failures with the new output buffer

**The noise bench's clk-low operating point latched at ss_cold.** With the clocked gates of the new buffer, the clk-low point started from the track-phase nodesets landed 736 mV from balance at ss_cold, so the bench refused to give a figure. The nodesets covered x, y, the girt-level nets and the bias input but not the outputs, whose SR latch then started wherever gmin stepping left it. The outputs now take their track-phase levels too (benches/nodesets.cir), and the point lands 0.45 mV from balance (`signoff sim signoff/girt.toml noise --corner ss_cold`).

**A memory search at ss_hot stopped with no data.** One decision of the memory bench's ±125 mV search ended with "indexing a scalar". The run before it had met its early-stop breakpoint at the transient's last point, and ngspice left the pause pending, so the next transient stopped at its start. Every breakpoint of the tester and the memory bench now ends 20 ps before its run does (`before_end` in girt/tester.py), which cannot change a decision, since a run that does not stop early is read at its end anyway. The same search then finished at ss_hot (`signoff sim signoff/girt.toml memory --corner ss_hot`).
