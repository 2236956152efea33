"""The datasheet's plots, from the last `signoff run signoff/girt.toml` and a few runs of its benches at tt.

    python3 -m girt.plots [--run build/signoff/girt] [--out doc/plots]
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from girt import model, probit, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
INPUTS_MV = (0.8, 1.0, 1.5, 2.0, 5.0, 10.0, 20.0)
PROBIT_SEED = 7
FIGURE = {"figsize": (5.0, 3.4), "dpi": 110}


class PlotError(Exception):
    pass


def command_figures(folder: Path, names: list[str]) -> dict[str, float]:
    """The NAME = VALUE lines of a command bench's log."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing; run `signoff run signoff/girt.toml` first")
    return spice.figures(log.read_text().splitlines(), names, str(log))


def samples(run: Path, bench: str, corner: str, name: str) -> dict[int, float]:
    values = {}
    for folder in sorted((run / "spec" / bench).glob(f"{corner}_sample_*")):
        seed = int(re.search(r"_sample_(\d+)$", folder.name)[1])
        values[seed] = command_figures(folder, [name])[name]
    if not values:
        raise PlotError(f"no {bench} samples at {corner} under {run}")
    return values


def tt_setup(run: Path, folder: Path) -> spice.Setup:
    """The header and cells netlist of the model bench's tt run, for a few more runs of the benches."""
    source = run / "spec" / "model" / "tt"
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise PlotError(f"{source / name} is missing; run `signoff run signoff/girt.toml` first")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = run / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise PlotError(f"{spiceinit} is missing")
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    return spice.Setup(source / "header.spice", source / "cells.spice", folder, 1.2)


# Plots

def save(figure, axes, title: str, run: str, path: Path, legend: int = 0) -> None:
    """Title, grid, the run that made the data in small print, then the file."""
    axes.set_title(title, fontsize=10)
    if legend:
        axes.legend(fontsize=legend)
    axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, f"make datasheet-plots: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def delay_plot(setup: spice.Setup, parameters: model.Parameters, out: Path) -> None:
    measured = []
    for vin in INPUTS_MV:
        figures = setup.run(BENCHES / "delay.sp", f"delay_{vin:g}mv", ["delay_ns"], {"half=1m": f"half={vin / 2:g}m"})
        measured.append(figures["delay_ns"])
    above = np.array(INPUTS_MV) - abs(parameters.offset) * 1e3
    grid = np.geomspace(0.1, 30, 200)
    figure, axes = plt.subplots(**FIGURE)
    axes.semilogx(grid, [model.delay(parameters, v * 1e-3) * 1e9 for v in grid], label="model")
    axes.semilogx(above, measured, "o", label="extracted core, delay bench")
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("input above the mid-code threshold (mV)")
    axes.set_ylabel("strobe to output (ns)")
    save(figure, axes, "Delay against input, tt", "model bench and delay.sp, extracted core", out / "delay.png", 8)


LOOP_END = "* steps and spans"
PRINT_CODES = """let code = 0
while code < 128
  let value = 1e3 * threshold[code]
  echo "threshold_$&code = $&value"
  let code = code + 1
end
* steps and spans"""


def threshold_plot(setup: spice.Setup, out: Path) -> None:
    names = [f"threshold_{code}" for code in range(128)]
    figures = setup.run(BENCHES / "trimdac.sp", "thresholds", names, {LOOP_END: PRINT_CODES})
    thresholds = [figures[name] for name in names]
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(range(128), thresholds, ".", markersize=3)
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold (mV)")
    save(figure, axes, "Threshold against trim code, tt", "trimdac.sp at tt, extracted core", out / "threshold_code.png")


def probit_plot(parameters: model.Parameters, testmode: dict[str, float], out: Path) -> None:
    generator = np.random.default_rng(PROBIT_SEED)
    sigma = parameters.sigma
    inputs = np.linspace(-3, 3, 13) * sigma
    counts = [probit.Count(float(v), int(generator.binomial(64, probit.probability(v, 0.0, sigma))), 64) for v in inputs]
    fitted = probit.fit(counts)
    grid = np.linspace(-4, 4, 200) * sigma
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(inputs * 1e3, [c.ones for c in counts], "o", label="model, 64 strobes a point")
    axes.plot(grid * 1e3, [64 * probit.probability(v, fitted.offset, fitted.sigma) for v in grid],
              label=f"probit fit, sigma {fitted.sigma * 1e3:.2f} mV")
    axes.plot([-4, 4], [testmode["count_low"], testmode["count_high"]], "s", label="extracted core, test mode")
    axes.set_xlabel("input above the threshold (mV)")
    axes.set_ylabel("ones of 64")
    save(figure, axes, f"Test-mode counts, tt (model sigma {sigma * 1e3:.2f} mV)",
         "model bench and testmode bench at tt, seed 7", out / "probit.png", 7)


def trim_plot(before: dict[int, float], after: dict[int, float], out: Path) -> None:
    seeds = sorted(set(before) & set(after))
    if len(seeds) < len(before):
        raise PlotError(f"{len(before)} offsets but only {len(seeds)} trims of the same seeds")
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(seeds, [before[s] for s in seeds], "o", markersize=4, label="offset at mid code")
    axes.plot(seeds, [after[s] for s in seeds], "s", markersize=4, label="residual after trim")
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("offset (mV)")
    save(figure, axes, "Offset before and after trim, tt", "offset and trim benches of signoff run, extracted core",
         out / "trim.png", 8)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m girt.plots", description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "girt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    options = parser.parse_args(argv)
    try:
        options.out.mkdir(parents=True, exist_ok=True)
        parameters = model.load(options.run / "spec" / "model" / "tt" / "model.json")
        setup = tt_setup(options.run, ROOT / "build" / "plots")
        trim_plot(samples(options.run, "offset", "tt", "vos_mv"), samples(options.run, "trim", "tt", "residual_mv"),
                  options.out)
        probit_plot(parameters, command_figures(options.run / "spec" / "testmode" / "tt", ["count_high", "count_low"]),
                    options.out)
        threshold_plot(setup, options.out)
        delay_plot(setup, parameters, options.out)
    except (PlotError, model.ModelError, spice.SimulationError, probit.ProbitError, OSError) as error:
        print(f"girt.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
