#!/usr/bin/env python3
"""Place and route girt_test with the kit's OpenROAD flow, then print its violations and worst slack."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# settings
SETTINGS = {
    "DEC_MIN_NS": 0.13,  # under the fastest strobe to outp, 0.155 ns (outp falling, ff_cold, 150 mV, extracted core)
    "DEC_MAX_NS": 1.0,   # slowest strobe to outp
}

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "girt_test"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
BANNER = "=" * 74
RULE = "-" * 74


class FlowError(Exception):
    pass


# report reader

def read_sections(path):
    """Split one of the flow's metrics reports into a dict of title and body."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    sections = {}
    for chunk in text.split(BANNER)[1:]:
        lines = chunk.strip("\n").split("\n")
        body = lines[2:] if len(lines) > 1 and lines[1] == RULE else lines[1:]
        sections[lines[0].strip()] = [line.strip() for line in body if line.strip()]
    return sections


def read_line(sections, title, pattern, path):
    """The first group of the one line of a section that matches pattern."""
    if title not in sections:
        raise FlowError(f"{path}: no section '{title}'")
    for line in sections[title]:
        match = re.fullmatch(pattern, line)
        if match:
            return match.group(1)
    raise FlowError(f"{path}: section '{title}' has no line like '{pattern}'")


def read_slack(sections, title, side, path):
    return float(read_line(sections, title, rf"worst slack {side} (-?\d+\.\d+)", path))


def read_count(sections, title, what, path):
    return int(read_line(sections, title, rf"{what} violation count (\d+)", path))


def route_violations(path):
    """Violations that detailed routing leaves, one 'violation type' entry each."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    count = 0
    for line in lines:
        if line.startswith("violation type:"):
            count += 1
        elif line and not line.startswith((" ", "\t")):
            raise FlowError(f"{path}: unexpected line '{line}'")
    return count


def read_figures(reports):
    """Violations and the worst setup and hold slack over the corners, from a reports folder."""
    final = Path(reports) / "6_finish.rpt"
    sections = read_sections(final)

    violations = route_violations(Path(reports) / "5_route_drc.rpt")
    for title, what in (("slew", "max slew"), ("fanout", "max fanout"), ("cap", "max cap")):
        violations += read_count(sections, f"finish max_{title}_violation_count", what, final)

    setup = min(read_slack(sections, f"finish worst slack at corner {corner}", "max", final) for corner in CORNERS)
    hold = min(read_slack(sections, f"finish worst slack at corner {corner}", "min", final) for corner in CORNERS)

    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


# flow run

def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile} (set FLOW_HOME)")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    # Only the flow's own folders are emptied, because SIGNOFF_DIR may hold
    # other files, and a report left from an earlier run must never be read.
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        if (work / folder).exists():
            shutil.rmtree(work / folder)

    env = dict(os.environ, FLOW_HOME=str(flow_home))
    env.update({name: str(value) for name, value in SETTINGS.items()})
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}\n{tail}")

    return work / "reports" / PLATFORM / DESIGN / "base"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        figures = read_figures(run_flow(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
