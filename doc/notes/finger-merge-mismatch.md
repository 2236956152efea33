# Merging extracted fingers changes the offset

Magic writes every finger of the drawn core as its own transistor, 188 of them, and a tester decision on that netlist cost about 1.1 s of CPU under load. We merge parallel fingers into one device with `m` to cut that (girt/pex_merge.py, `make merged`), and signoff/girt.toml simulates the result through its `extracted` key.

The first merge joined every parallel group, down to 40 devices. The offset row then read 5.36 mV against its 5 mV limit (`signoff sim signoff/girt.toml offset --corner tt`, 40 seeds), where Magic's own netlist gave 3.83 mV and the schematic 4.90 mV.

## Cause

The kit draws one mismatch sample for each device line. Its threshold term scales with 1/sqrt(m·W·L), so it does not care how a device is split. Its width and length terms (4 nm and 2 nm) do not scale at all. Four separate fingers of the latch's 0.13 µm input pair therefore average four length errors, while one merged line, like the schematic's single `ng=4` line, carries one error of 1.5 % of L for all of them. Magic's netlist is the closer picture of a drawn device, because a real length error also averages along the width.

## Fix

Only fingers that both halves share are merged: a group whose nets map to themselves when pp/pn, x/y and the other mirror pairs are swapped. That takes in the two tails (52 and 46 fingers), the tail dummies and the reset switch, whose draws move both halves alike. Every matched finger keeps its own line and its own draw. The netlist falls to 84 devices and keeps every capacitor and all junction area.

| netlist | devices | offset sigma at tt, 40 seeds | CPU of a decision at ss_hot |
|---|---|---|---|
| Magic, every finger | 188 | 3.83 mV | 1.07 s |
| every parallel group merged | 40 | 5.36 mV | 0.47 s |
| shared groups merged | 84 | 3.28 mV | 0.61 s |
| schematic | 39 | 4.90 mV | 0.35 s (mean of tt, ss_hot and ff_cold) |

The offsets come from `signoff sim signoff/girt.toml offset --corner tt` on each netlist (the schematic with `--schematic`), and the decision times from the same runs' CPU over their decisions, with other runs sharing the machine. The schematic's decision time comes from `make decide-check`. The two merged rows draw different samples from Magic's, since the device order changes, so 3.28 against 3.83 mV is within the spread of 40 seeds. The delay at ss_hot moved from 0.8775 ns to 0.8799 ns.

The schematic's 4.90 mV is close to the limit, and it would be the figure of a netlist extracted with one line for each multi-finger device. Narrower margins on the offset row should be read with this in mind.
