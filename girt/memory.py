"""Memory bench: the threshold from rest and after preset strobes, each decided at x - y before clk rises."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from girt import spice, tester

FRAGMENT = tester.ROOT / "benches" / "memory.cir"
CODE = 64

# Strobe timing. clk falls at each strobe and rises a half period later, when the input may move.
EDGE = 50e-12
PERIOD = 2e-9
PRESET_STROBE = 1e-9
TEST_STROBE = 3e-9
INPUT_CHANGE = PRESET_STROBE + PERIOD / 2
READ_TIME = TEST_STROBE + PERIOD / 2 - 10e-12
TRAN = f"tran 10p {READ_TIME * 1e9:.6g}n"

# The preset step lasts far beyond the run
HOLD = 100e-9

# A strobe within a microvolt of the threshold is still regenerating when clk rises, and the sign of
# x - y is its decision all the same. Only a split under 1 mV, within a nanovolt of the threshold on
# the tt schematic, is no decision, because there the simulator's tolerances set the sign.
DECIDED_SPLIT = 1e-3

PRESETS = {"after_plus4": 4e-3, "after_minus4": -4e-3, "after_plus125": 125e-3, "after_minus125": -125e-3}

# The thresholds after a preset strobe lie near the one from rest, so each search starts there with a
# bracket of twice the resolution that doubles until the decision changes.
NEAR_HALF_WIDTH = 2 * tester.RESOLUTION


def pulse(source: str, values: list[float]) -> str:
    return f"alter @{source}[pulse] = [ {' '.join(f'{value:.12g}' for value in values)} ]"


def decision(split: float, end: float, vdd: float) -> bool:
    """The test strobe's decision from the latch split (x - y scaled as at SPLIT_NODE) where the run ended."""
    if not end > TEST_STROBE + EDGE:
        raise tester.SimulationError(f"the run ended at {end * 1e9:.4g} ns, before the test strobe at {TEST_STROBE * 1e9:g} ns")
    difference = split / tester.SPLIT_SCALE
    if not abs(difference) >= DECIDED_SPLIT:
        raise tester.UndecidedError(f"x - y is {difference * 1e3:.4g} mV at {end * 1e9:.4g} ns, "
                                    f"within {DECIDED_SPLIT * 1e3:g} mV of balance")
    return difference > 0


def spread(thresholds: dict[str, float]) -> float:
    if not thresholds:
        raise tester.TesterError("no thresholds to take a spread of")
    return max(thresholds.values()) - min(thresholds.values())


def history(preset: float | None) -> str:
    return "from rest" if preset is None else f"after a {preset * 1e3:+g} mV preset strobe"


class MemoryComparator(tester.NgspiceComparator):
    """The tester's ngspice driver on the memory deck. Its decide is the test strobe's, after the preset
    strobe in preset or from rest when preset is None."""

    def __init__(self, header: Path, netlist: Path, fragment: Path = FRAGMENT, folder: Path | None = None,
                 vdd: float = tester.DEFAULT_VDD, name: str = "memory", tran: str = TRAN, **settings):
        super().__init__(header, netlist, fragment, folder, vdd, name, tran, **settings)
        self.preset: float | None = None

    def saved_nodes(self) -> list[str]:
        return [tester.SPLIT_NODE]

    def stop_commands(self) -> list[str]:
        """Breakpoints once x - y has split by a quarter of the supply after the test strobe."""
        if not self.early_stop:
            return []
        split = tester.SPLIT_MARGIN * self.vdd * tester.SPLIT_SCALE
        after = f"when time gt {TEST_STROBE + EDGE:.12g} {tester.before_end(self.tran)}"
        return [f"stop {after} when v({tester.SPLIT_NODE}) gt {split:.12g}",
                f"stop {after} when v({tester.SPLIT_NODE}) lt {-split:.12g}"]

    def source_commands(self, code: int, vin: float) -> list[str]:
        commands = super().source_commands(code, vin)
        if self.preset is None:
            strobe, step = TEST_STROBE, 0.0
        else:
            strobe, step = PRESET_STROBE, (self.preset - vin) / 2
        commands.append(pulse("vclk", [self.vdd, 0, strobe, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD]))
        for source, start in (("vpresetp", step), ("vpresetn", 0.0 - step)):
            commands.append(pulse(source, [start, 0, INPUT_CHANGE, EDGE, EDGE, HOLD, 2 * HOLD]))
        return commands

    def decide(self, code: int, vin: float) -> bool:
        task = f"the decision at code {code}, vin {vin * 1e3:.4f} mV {history(self.preset)}"
        commands = self.source_commands(code, vin)
        commands += [self.tran, f"let girt_split_end = v({tester.SPLIT_NODE})[length(time) - 1]",
                     "let girt_time_end = time[length(time) - 1]", "print girt_split_end", "print girt_time_end",
                     "destroy all"]
        reply = self.timed(commands, task)
        values = spice.figures(reply, ["girt_split_end", "girt_time_end"], task)
        try:
            return decision(values["girt_split_end"], values["girt_time_end"], self.vdd)
        except tester.SimulationError as error:
            raise type(error)(f"{task}: {error}") from None


def measure(comparator: MemoryComparator, code: int = CODE) -> dict[str, float]:
    """The threshold from rest, then after each preset strobe, in volts."""
    thresholds = {}
    for name, preset in {"rest": None, **PRESETS}.items():
        comparator.preset = preset
        try:
            if preset is None:
                thresholds[name] = tester.threshold_from_zero(comparator, code)
            else:
                thresholds[name] = tester.threshold(comparator, code, start=thresholds["rest"],
                                                    half_width=NEAR_HALF_WIDTH)
        except tester.ThresholdError as error:
            raise tester.ThresholdError(f"{history(preset)}, {error}") from None
    return thresholds


def node_levels(comparator: MemoryComparator, code: int, vin: float, nodes: list[str]) -> dict[str, float]:
    """The listed nodes at the test strobe's midpoint, in a run at vin after the comparator's preset."""
    at = TEST_STROBE + EDGE / 2
    names = [f"girt_node{index}" for index in range(len(nodes))]
    commands = comparator.source_commands(code, vin) + [f"save {tester.SPLIT_NODE} {' '.join(nodes)}", comparator.tran]
    commands += [f"meas tran {name} find v({node}) at={at:.12g}" for name, node in zip(names, nodes)]
    commands.append("destroy all")
    task = f"the node levels at vin {vin * 1e3:.4f} mV {history(comparator.preset)}"
    values = spice.figures(comparator.session.ask(commands, task), names, task)
    return {node: values[name] for name, node in zip(names, nodes)}


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.memory",
                                     description="thresholds of Girt from rest and after preset strobes, on ngspice")
    parser.add_argument("--nodes", default="",
                        help="comma-separated nodes to print at the test strobe, each at its history's threshold")
    options = parser.parse_args(arguments)
    nodes = [node for node in options.nodes.split(",") if node]

    try:
        setup = tester.Setup.from_environment(FRAGMENT, TRAN)
        with MemoryComparator(setup.header, setup.netlist, folder=setup.folder, vdd=setup.vdd,
                              includes=setup.includes) as comparator:
            thresholds = measure(comparator)
            levels = {}
            if nodes:
                for name, preset in {"rest": None, **PRESETS}.items():
                    comparator.preset = preset
                    levels[name] = node_levels(comparator, CODE, thresholds[name], nodes)
    except (tester.TesterError, spice.SimulationError, OSError) as error:
        print(f"girt.memory: {error}", file=sys.stderr)
        return 1

    for name, value in thresholds.items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    print(f"spread_mv = {spread(thresholds) * 1e3:.4f}")
    print(f"decisions = {comparator.decisions}")
    print(f"decision_cpu_s = {comparator.cpu_seconds / comparator.decisions:.4f}")
    for name, values in levels.items():
        print(f"{name}: " + "  ".join(f"v({node}) {value:.4f}" for node, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
