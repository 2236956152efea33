"""Power bench: the analog girt beside girt_test on the kit's cells, as the OpenROAD flow leaves it."""

from __future__ import annotations

import argparse
import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

from girt import gates, spice

ROOT = spice.ROOT
DECK = ROOT / "benches" / "power.sp"
HARNESS = ROOT / "benches" / "harness.cir"
FLOW = ROOT / "flow" / "run.py"
PORTS = ["clk", "rst_n", "test", "dec", "tout", "tvalid"]
FIGURES = ["analog_mw", "logic_mw", "power_mw"]

# The flow's netlist holds the real buffer on dec, so the harness's stand-in for it must go
DEC_BUFFER = "xloadt dec_buffer outp vdd 0 sg13g2_buf_8"


class PowerError(Exception):
    pass


def load_flow():
    specification = importlib.util.spec_from_file_location("flow_run", FLOW)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def flow_results(work: Path) -> Path:
    """Run the flow in WORK and return its results folder."""
    flow = load_flow()
    try:
        flow.run_flow(work)
    except flow.FlowError as error:
        raise PowerError(f"flow: {error}") from None
    return work / "results" / flow.PLATFORM / flow.DESIGN / "base"


def harness_without_dec_buffer(harness: Path = HARNESS) -> str:
    lines = Path(harness).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip() == DEC_BUFFER]
    if len(found) != 1:
        raise PowerError(f"{harness} holds '{DEC_BUFFER}' {len(found)} times, where the bench removes it once")
    lines[found[0]] = "* (girt_test's own buffer on dec is in its netlist)"
    return "\n".join(lines)


def measure(setup: spice.Setup, logic: Path, deck: Path = DECK, harness: Path = HARNESS) -> dict[str, float]:
    """Run the deck with the harness inlined and girt_test's subcircuit from LOGIC, and check its figures."""
    setup = dataclasses.replace(setup, libraries=(*setup.libraries, Path(logic)))
    replacements = {".include benches/harness.cir": harness_without_dec_buffer(harness)}
    figures = setup.run(deck, "power", FIGURES, replacements)
    for name, value in figures.items():
        if not math.isfinite(value) or value <= 0:
            raise PowerError(f"the deck printed {name} = {value}, where a positive power is needed")
    if not math.isclose(figures["power_mw"], figures["analog_mw"] + figures["logic_mw"], rel_tol=1e-4):
        raise PowerError(f"power_mw = {figures['power_mw']} is not analog_mw + logic_mw")
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path,
                        help="a finished flow's results folder to take 6_final.v and 6_final.spef from, "
                             "instead of running the flow")
    arguments = parser.parse_args(argv)
    try:
        setup = spice.Setup.from_environment()
        setup.folder.mkdir(parents=True, exist_ok=True)
        results = arguments.results or flow_results(setup.folder / "flow")
        logic = setup.folder / "girt_test_cells.spice"
        logic.write_text(gates.convert(results / "6_final.v", results / "6_final.spef", PORTS))
        figures = measure(setup, logic)
    except (PowerError, gates.GateError, spice.SimulationError, OSError) as error:
        print(f"girt.power: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
