"""Each block's shortest bench at the crossings that the supply and temperature ranges allow."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/girt.toml"

# The deck is generated at a locked corner, then its corner lines are rewritten.
BASE_CORNER = "ss_cold"


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str


CROSSINGS = (
    Crossing("ss_cold_bcs", "ss", 1.08, -20, "bcs", "slow and cold, passives fast"),
    Crossing("ff_hot_low", "ff", 1.08, 85, "bcs", "fast and hot at low supply"),
    Crossing("ff_hot_wcs", "ff", 1.32, 85, "wcs", "fast and hot, passives slow"),
    Crossing("sf_cold", "sf", 1.08, -20, "typ", "slow NMOS, fast PMOS, low supply, cold"),
    Crossing("fs_cold", "fs", 1.08, -20, "typ", "fast NMOS, slow PMOS, low supply, cold"),
    Crossing("sf_hot", "sf", 1.32, 85, "typ", "slow NMOS, fast PMOS, high supply, hot"),
    Crossing("fs_hot", "fs", 1.32, 85, "typ", "fast NMOS, slow PMOS, high supply, hot"),
)

# bench, figure, bound (min, max) and the row it stands for
CHECKS = (
    ("bias", "pmos_error_pct", (-2, 2), "bias_pmos_line"),
    ("preamp", "gain", (3.5, 4.5), "preamp_gain"),
    ("reset", "switch_ratio", (1.5, None), "reset_switch_ratio"),
    ("headroom", "switch_overdrive_mv", (150, None), "headroom_switch_overdrive"),
    ("trimdac", "step_max_mv", (None, 0.5), "trim_step"),
    ("trimdac", "span_high_mv", (18, None), "trim_span_high"),
    ("delay", "delay_ns", (None, 1.0), "delay"),
    ("func", "correct", (8, None), "func"),
    ("reset_margin", "correct", (8, None), "reset_margin"),
)


def rewrite(deck: str, crossing: Crossing) -> str:
    """The generated deck with its corner lines set to the crossing."""
    deck, count = re.subn(r"(?m)^(\.lib \S+/cornerMOS[lh]v\.lib) mos_\w+$", rf"\1 mos_{crossing.process}", deck)
    if count != 2:
        raise RuntimeError(f"expected two MOS corner lines, found {count}")
    for kind in ("RES", "CAP"):
        deck, count = re.subn(rf"(?m)^(\.lib \S+/corner{kind}\.lib) \w+_\w+$", rf"\1 {kind.lower()}_{crossing.passives}", deck)
        if count != 1:
            raise RuntimeError(f"expected one {kind} corner line, found {count}")
    deck, count = re.subn(r"(?m)^\.temp .*$", f".temp {crossing.temp:g}", deck)
    deck, count2 = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={crossing.vdd:g}", deck)
    if count != 1 or count2 < 1:
        raise RuntimeError("expected one .temp line and a .param vdd line")
    return deck


def generate(bench: str, folder: Path) -> Path:
    out = folder / "generated" / bench
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", BASE_CORNER, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    deck = out / "spec" / bench / BASE_CORNER / "run.sp"
    if not deck.is_file():
        raise RuntimeError(f"signoff sim wrote no deck for {bench}: {result.stdout[-400:]} {result.stderr[-400:]}")
    return deck


def run(bench: str, deck: Path, crossing: Crossing, folder: Path) -> dict[str, float]:
    run_folder = folder / crossing.name / bench
    run_folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck.parent / "cells.spice", run_folder / "cells.spice")
    shutil.copy(deck.parents[3] / "spice" / ".spiceinit", run_folder / ".spiceinit")
    (run_folder / "run.sp").write_text(rewrite(deck.read_text(), crossing))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(run_folder)))
    (run_folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {bench} at {crossing.name}; see {run_folder / 'run.log'}")
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M)}


def verdict(value: float | None, bound: tuple) -> str:
    low, high = bound
    if value is None:
        return "no figure"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def main() -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.crossings", description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args()

    benches = sorted({bench for bench, *_ in CHECKS})
    decks = {bench: generate(bench, options.folder) for bench in benches}
    jobs = [(bench, crossing) for crossing in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(options.workers) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(job[0], decks[job[0]], job[1], options.folder), jobs)))

    print("# Crossings\n")
    print("Generated by `make crossings` (`python3 -m girt.crossings`), which runs each block's shortest bench once at the")
    print("crossings that the supply and temperature ranges allow, outside CI. Each deck is the one `signoff sim` writes")
    print(f"for {BASE_CORNER}, with its corner lines rewritten, so the core is the extracted one whenever girt.toml lists its layout.")
    print("A figure is held to the bound of the row named beside it.\n")
    print("| crossing | condition | row | figure | met |")
    print("|---|---|---|---|---|")
    missed = 0
    for crossing in CROSSINGS:
        condition = f"{crossing.process}, {crossing.vdd:g} V, {crossing.temp:g} C, passives {crossing.passives}"
        for bench, figure, bound, row in CHECKS:
            value = results[(bench, crossing)].get(figure)
            state = verdict(value, bound)
            missed += state != "met"
            shown = "none" if value is None else f"{value:.4g}"
            print(f"| {crossing.name} | {condition} | {row} | {bench}.{figure} = {shown} | {state} |")
    print(f"\n{missed} of {len(CROSSINGS) * len(CHECKS)} checks missed.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
