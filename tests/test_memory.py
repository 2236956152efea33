import os
import subprocess
import sys
from pathlib import Path

import pytest

from girt import memory, spice, tester
from girt.offsets import MODELS, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "tests" / "cases" / "memory_blocks.cir"
NAMES = ("rest", "after_plus4", "after_minus4", "after_plus125", "after_minus125")

# Half the 20 uV bisection bracket
TOLERANCE = 10e-6

# The stand-in's threshold is 0.7 mV, moved by -0.12 mV times the sign of the last strobe's input,
# and by 0.25 mV more after a large one, so the last decision is favoured as in the comparator.
MEMORY = dict(memory_offset=0.7e-3, memory_small=-0.12e-3, memory_large=-0.25e-3, memory_step=1e-3,
              memory_polarity=1, memory_swing=1.0, memory_late=-1)


def expected(offset=0.7e-3, small=-0.12e-3, large=-0.25e-3):
    return {"rest": offset, "after_plus4": offset + small, "after_minus4": offset - small,
            "after_plus125": offset + small + large, "after_minus125": offset - small - large}


# Pure parts

@pytest.mark.parametrize("order", [NAMES, tuple(reversed(NAMES)), NAMES[2:] + NAMES[:2]])
def test_spread_takes_the_extremes_in_any_order(order):
    values = dict(zip(order, (0.53e-3, 0.38e-3, 0.67e-3, 0.55e-3, 0.51e-3)))
    assert memory.spread(values) == pytest.approx(0.29e-3, abs=1e-12)


def test_spread_with_rest_at_either_end():
    assert memory.spread({"rest": 0.9e-3, "after_plus4": 0.5e-3, "after_minus4": 0.6e-3}) == pytest.approx(0.4e-3)
    assert memory.spread({"rest": 0.1e-3, "after_plus4": 0.5e-3, "after_minus4": 0.6e-3}) == pytest.approx(0.5e-3)
    assert memory.spread({"rest": 0.5e-3}) == 0
    with pytest.raises(tester.TesterError, match="no thresholds"):
        memory.spread({})


def test_decision_is_the_sign_of_the_split():
    scale = tester.SPLIT_SCALE
    assert memory.decision(0.3 * scale, 3.1e-9, 1.2) is True
    assert memory.decision(-1.1 * scale, 3.99e-9, 1.2) is False
    # a slow decision still counts by its sign
    assert memory.decision(-5e-3 * scale, 3.99e-9, 1.08) is False
    assert memory.decision(2e-3 * scale, 3.99e-9, 1.08) is True


@pytest.mark.parametrize("split", [0.0, 0.5e-3, -0.9e-3, float("nan")])
def test_decision_near_balance_is_undecided(split):
    with pytest.raises(tester.UndecidedError, match="within 1 mV of balance"):
        memory.decision(split * tester.SPLIT_SCALE, 3.99e-9, 1.2)


def test_decision_before_the_test_strobe_fails():
    with pytest.raises(tester.SimulationError, match="before the test strobe"):
        memory.decision(0.6 * tester.SPLIT_SCALE, 2.5e-9, 1.2)


def test_pulse_alter_lists_every_value():
    assert memory.pulse("vclk", [1.2, 0, 1e-9, 50e-12]) == "alter @vclk[pulse] = [ 1.2 0 1e-09 5e-11 ]"


def source_values(commands):
    """The dc values and pulse vectors that a decision's commands set."""
    dc, pulses = {}, {}
    for command in commands:
        words = command.split()
        if words[0] == "alter" and words[2].startswith("dc="):
            dc[words[1]] = float(words[2][3:])
        elif words[0] == "alter":
            pulses[words[1][1:].split("[")[0]] = [float(word) for word in command.split("[ ")[1].rstrip(" ]").split()]
    return dc, pulses


def test_sources_hold_the_preset_until_clk_rises(tmp_path):
    comparator = memory.MemoryComparator(tmp_path / "header.spice", tmp_path / "cells.spice", folder=tmp_path, vdd=1.08)
    comparator.preset = -125e-3
    dc, pulses = source_values(comparator.source_commands(64, 0.4e-3))

    # test value in dc, the preset's difference from it in the step
    assert dc["vinp"] + pulses["vpresetp"][0] == pytest.approx(0.6 - 62.5e-3)
    assert dc["vinn"] + pulses["vpresetn"][0] == pytest.approx(0.6 + 62.5e-3)
    assert dc["vinp"] - dc["vinn"] == pytest.approx(0.4e-3)
    assert pulses["vpresetp"][1:5] == pytest.approx([0, 2e-9, 50e-12, 50e-12])
    assert pulses["vpresetp"][5] > 10e-9
    assert pulses["vclk"] == pytest.approx([1.08, 0, 1e-9, 50e-12, 50e-12, 0.95e-9, 2e-9])
    assert [dc[f"vtrim{bit}"] for bit in range(7)] == [0, 0, 0, 0, 0, 0, 1.08]

    comparator.preset = None
    dc, pulses = source_values(comparator.source_commands(64, 0.4e-3))
    assert pulses["vpresetp"][0] == 0 and pulses["vpresetn"][0] == 0
    assert pulses["vclk"][2] == pytest.approx(3e-9)


# The search, on a comparator in Python

class Remembering:
    """A comparator whose threshold depends on the preset strobe ahead of the test strobe."""

    def __init__(self, thresholds):
        self.thresholds, self.preset, self.decisions = thresholds, None, 0

    def decide(self, code, vin):
        self.decisions += 1
        name = {None: "rest", 4e-3: "after_plus4", -4e-3: "after_minus4", 125e-3: "after_plus125",
                -125e-3: "after_minus125"}[self.preset]
        return vin > self.thresholds[name] + (code - 64) * 1e-3


# The searches after a preset strobe start near the threshold from rest, so a small memory costs few decisions.
@pytest.mark.parametrize("thresholds, most", [(expected(0.2e-3, 0, 0), 23), (expected(0.533e-3, 0, -0.152e-3), 35),
                                              (expected(), 53), (expected(-2.1e-3, 0.3e-3, 0.9e-3), 71)])
def test_measure_finds_every_threshold(thresholds, most):
    comparator = Remembering(thresholds)
    found = memory.measure(comparator)

    assert list(found) == list(NAMES)
    for name in NAMES:
        assert abs(found[name] - thresholds[name]) <= TOLERANCE, name
    assert comparator.decisions <= most


def test_measure_names_the_history_of_a_failed_search():
    class Stuck(Remembering):
        def decide(self, code, vin):
            return False if self.preset == -4e-3 else super().decide(code, vin)

    with pytest.raises(tester.ThresholdError, match="after a -4 mV preset strobe, code 64 decides low everywhere"):
        memory.measure(Stuck(expected()))


# ngspice on the stand-in blocks

@pytest.fixture(autouse=True)
def no_user_spiceinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def standin_folder(folder, vdd=1.2, **settings):
    """A run folder with a header that loads the kit's MOS models for the harness's load cells."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = dict(MEMORY, **settings)
    (folder / "header.spice").write_text("\n".join([
        "* stand-in corner", f".lib {MODELS}/models/cornerMOSlv.lib mos_tt", ".temp 27", f".param vdd={vdd}",
        ".param " + " ".join(f"{name}={value:.12g}" for name, value in parameters.items())]) + "\n")
    write_spiceinit(folder)
    return folder


def standin(folder, **settings):
    return memory.MemoryComparator(folder / "header.spice", BLOCKS, folder=folder, includes=tester.LEVELS, **settings)


MEASURES = [(name, node, time) for node in ("inp", "inn", "clk")
            for name, time in (("early", 0.5e-9), ("preset_strobe", 1.5e-9), ("preset_held", 1.99e-9),
                               ("input_edge", 2.025e-9), ("reset", 2.5e-9), ("test_strobe", 3.5e-9), ("read", 3.98e-9))]


def waveforms(comparator, vin):
    commands = comparator.source_commands(64, vin) + [comparator.tran]
    commands += [f"meas tran {node}_{name} find v({node}) at={time:.12g}" for name, node, time in MEASURES]
    reply = comparator.session.ask(["save inp inn clk"] + commands + ["destroy all"], "the waveforms")
    return spice.figures(reply, [f"{node}_{name}" for name, node, _ in MEASURES], "the waveforms")


@pytest.mark.parametrize("preset", [125e-3, -4e-3, None])
def test_inputs_and_clk_reach_the_comparator(tmp_path, preset):
    folder = standin_folder(tmp_path, vdd=1.08)
    vin = 0.41e-3
    with standin(folder, vdd=1.08, early_stop=False) as comparator:
        comparator.preset = preset
        values = waveforms(comparator, vin)

    first = vin if preset is None else preset
    differences = {"early": first, "preset_strobe": first, "preset_held": first, "input_edge": (first + vin) / 2,
                   "reset": vin, "test_strobe": vin, "read": vin}
    for name, difference in differences.items():
        assert values[f"inp_{name}"] - values[f"inn_{name}"] == pytest.approx(difference, abs=1e-9), name
        assert values[f"inp_{name}"] + values[f"inn_{name}"] == pytest.approx(1.2, abs=1e-9), name

    preset_clk = 0 if preset is not None else 1.08
    clk = {"early": 1.08, "preset_strobe": preset_clk, "preset_held": preset_clk, "input_edge": 1.08 if preset is None else 0.54,
           "reset": 1.08, "test_strobe": 0, "read": 0}
    for name, level in clk.items():
        assert values[f"clk_{name}"] == pytest.approx(level, abs=1e-6), name


def test_decisions_follow_the_last_strobe(tmp_path):
    folder = standin_folder(tmp_path)
    with standin(folder) as comparator:
        # 0.7 mV from rest, 0.58 mV after +4 mV and 0.33 mV after +125 mV
        assert comparator.decide(64, 0.69e-3) is False
        assert comparator.decide(64, 0.71e-3) is True
        comparator.preset = 4e-3
        assert comparator.decide(64, 0.59e-3) is True
        assert comparator.decide(64, 0.57e-3) is False
        comparator.preset = 125e-3
        assert comparator.decide(64, 0.34e-3) is True
        comparator.preset = None
        assert comparator.decide(64, 0.69e-3) is False
        assert comparator.decide(63, 0.69e-3 - 1e-3) is False
        assert comparator.decide(63, 0.71e-3 - 1e-3) is True
        assert comparator.decisions == 8 and comparator.cpu_seconds > 0
    transcript = (folder / "memory.log").read_text()
    assert transcript.count(memory.TRAN) == 8
    assert transcript.count("condition met") == 8


def test_early_stop_keeps_the_decision(tmp_path):
    folder = standin_folder(tmp_path)
    for early_stop in (True, False):
        with standin(folder, early_stop=early_stop, name=f"early_{early_stop}") as comparator:
            comparator.preset = -125e-3
            assert comparator.decide(64, 1.06e-3) is False
            assert comparator.decide(64, 1.08e-3) is True
    assert "condition met" not in (folder / "early_False.log").read_text()


def test_late_turn_counts_at_the_read(tmp_path):
    # x - y shows the wrong side, under a quarter of the supply, until 3.9 ns
    folder = standin_folder(tmp_path, memory_swing=0.2, memory_late=3.9e-9)
    with standin(folder) as comparator:
        assert comparator.decide(64, 0.71e-3) is True
        assert comparator.decide(64, 0.69e-3) is False
    assert "condition met" not in (folder / "memory.log").read_text()


def test_node_levels_at_the_test_strobe(tmp_path):
    folder = standin_folder(tmp_path)
    with standin(folder) as comparator:
        comparator.preset = 125e-3
        levels = memory.node_levels(comparator, 64, 0.3e-3, ["inp", "inn", "clk"])
    # the input has moved to the test value, and clk is halfway through its falling edge
    assert levels["inp"] - levels["inn"] == pytest.approx(0.3e-3, abs=1e-9)
    assert levels["clk"] == pytest.approx(0.6, abs=1e-3)


def test_node_levels_of_a_missing_node_fail(tmp_path):
    folder = standin_folder(tmp_path)
    with pytest.raises(spice.SimulationError):
        with standin(folder) as comparator:
            memory.node_levels(comparator, 64, 0.3e-3, ["inp", "no_such_node"])


# Command line

def run_cli(folder, netlist=BLOCKS, environment=None):
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2") | (environment or {})
    done = subprocess.run([sys.executable, "-m", "girt.memory"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return done, figures


def check_figures(figures, truth):
    for name in NAMES:
        assert abs(figures[f"{name}_mv"] * 1e-3 - truth[name]) <= TOLERANCE, name
    assert abs(figures["spread_mv"] * 1e-3 - memory.spread(truth)) <= 2 * TOLERANCE
    assert figures["spread_mv"] == pytest.approx(max(figures[f"{name}_mv"] for name in NAMES)
                                                 - min(figures[f"{name}_mv"] for name in NAMES), abs=2e-4)


def test_cli_measures_a_known_memory(tmp_path):
    done, figures = run_cli(standin_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert set(figures) == {f"{name}_mv" for name in NAMES} | {"spread_mv", "decisions", "decision_cpu_s"}
    check_figures(figures, expected())
    assert figures["spread_mv"] == pytest.approx(0.74, abs=0.02)
    assert 20 <= figures["decisions"] <= 60
    assert figures["decision_cpu_s"] > 0


def test_cli_without_memory(tmp_path):
    done, figures = run_cli(standin_folder(tmp_path, memory_small=0, memory_large=0))
    assert done.returncode == 0, done.stderr
    check_figures(figures, expected(small=0, large=0))
    assert figures["spread_mv"] <= 0.02


def test_cli_gives_a_swapped_memory_swapped(tmp_path):
    done, figures = run_cli(standin_folder(tmp_path, memory_small=0.12e-3, memory_large=0.25e-3))
    assert done.returncode == 0, done.stderr
    check_figures(figures, expected(small=0.12e-3, large=0.25e-3))
    assert figures["after_plus125_mv"] == pytest.approx(1.07, abs=0.01)
    assert figures["after_minus125_mv"] == pytest.approx(0.33, abs=0.01)


def test_cli_reads_the_late_sign(tmp_path):
    done, figures = run_cli(standin_folder(tmp_path, memory_swing=0.2, memory_late=3.9e-9))
    assert done.returncode == 0, done.stderr
    check_figures(figures, expected())


@pytest.mark.parametrize("settings, message", [(dict(memory_polarity=-1), "inverted|no threshold"),
                                               (dict(memory_offset=0.2e-3, memory_polarity=-1), "inverted"),
                                               (dict(memory_swing=0.5e-3), "within 1 mV of balance")])
def test_cli_fails_without_a_decision(tmp_path, settings, message):
    done, figures = run_cli(standin_folder(tmp_path, **settings))
    assert done.returncode != 0
    assert any(word in done.stderr for word in message.split("|")), done.stderr
    assert "spread_mv" not in figures


def test_cli_fails_on_a_garbled_netlist(tmp_path):
    folder = standin_folder(tmp_path)
    garbled = folder / "garbled.cir"
    text = BLOCKS.read_text()
    garbled.write_text(text[:text.index("bthreshold")] + "bthreshold threshold vss v = {memory_offset} +\n.ends\n")
    done, figures = run_cli(folder, garbled)
    assert done.returncode != 0
    assert "during loading" in done.stderr
    assert not figures


def test_cli_fails_without_the_core(tmp_path):
    folder = standin_folder(tmp_path)
    partial = folder / "partial.cir"
    text = BLOCKS.read_text()
    partial.write_text(text[:text.index("* x - y is memory_swing")])
    done, figures = run_cli(folder, partial)
    assert done.returncode != 0
    assert "unknown subckt" in done.stderr.lower()
    assert not figures


def test_cli_fails_on_a_missing_netlist(tmp_path):
    done, figures = run_cli(standin_folder(tmp_path), tmp_path / "missing.cir")
    assert done.returncode != 0
    assert "missing.cir is missing" in done.stderr
    assert not figures


def test_cli_fails_without_a_netlist_setting(tmp_path):
    done, figures = run_cli(standin_folder(tmp_path), environment={"SIGNOFF_NETLIST": ""})
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr
    assert not figures
