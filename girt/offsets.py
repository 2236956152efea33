"""Untrimmed offset of consecutive mismatch seeds at the typical corner, for make corners."""

from __future__ import annotations

import argparse
import os
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from girt import tester

ROOT = tester.ROOT
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
BLOCKS = ("girt_bias", "girt_preamp", "girt_trimdac", "girt_latch", "girt_outbuf", "girt_core")
MID_CODE = 64

HEADER = """* tt, mismatch seed {seed}
.lib {models}/models/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/models/cornerMOShv.lib mos_tt_mismatch
.lib {models}/models/cornerRES.lib res_typ_mismatch
.lib {models}/models/cornerCAP.lib cap_typ_mismatch
.option seed={seed}
.temp 27
.param vdd=1.2
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {models}/osdi/psp103.osdi
osdi {models}/osdi/psp103_nqs.osdi
osdi {models}/osdi/r3_cmc.osdi
osdi {models}/osdi/mosvar.osdi
"""


def write_spiceinit(folder: Path) -> None:
    """A .spiceinit that loads the kit's OSDI models on one thread."""
    (Path(folder) / ".spiceinit").write_text(SPICEINIT.format(models=MODELS))


def offset(seed: int, folder: Path) -> float:
    run = folder / f"seed_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run)
    header = run / "header.spice"
    header.write_text(HEADER.format(seed=seed, models=MODELS))
    netlist = folder / "cells.spice"
    with tester.NgspiceComparator(header, netlist, folder=run, name="offset", includes=tester.LEVELS) as comparator:
        return tester.threshold(comparator, MID_CODE)


def main() -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.offsets", description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="first mismatch seed")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "offsets")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args()

    seeds = list(range(options.seed, options.seed + options.samples))
    options.folder.mkdir(parents=True, exist_ok=True)
    (options.folder / "cells.spice").write_text(
        "".join((ROOT / "netlist" / f"{block}.sp").read_text() for block in BLOCKS))
    try:
        with ProcessPoolExecutor(options.workers) as pool:
            offsets = list(pool.map(offset, seeds, [options.folder] * len(seeds)))
    except tester.TesterError as error:
        print(f"girt.offsets: {error}", file=sys.stderr)
        return 1
    for seed, value in zip(seeds, offsets):
        print(f"seed {seed}: vos_mv = {value * 1e3:.4f}")
    print(f"sigma_mv = {statistics.stdev(offsets) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
