import json
import math

import pytest

from girt import model, spice
from girt.model import ModelError, Parameters

ROOT = model.ROOT
CASES = ROOT / "tests" / "cases"

BASE = Parameters(tau=50e-12, gain=2.0, t0=-10e-12, v_trip=0.4, offset=0.2e-3, trim_step=0.4e-3, sigma=0.3e-3)


def runs(**changes):
    table = {
        "reset": {"clk_zero_v": 0.85},
        "noise": {"gain_track": 0.5, "gain_regen": 1.5, "vn_mv": 0.3},
        "trimdac": {"threshold_mid_mv": 0.2, "span_low_mv": 25.4, "span_high_mv": 25.4},
        "regen": {"tau_ps": 50.0, "start_ps": -10.0, "output_ps": 600.0},
        "delay": {"delay_ns": 0.55},
    }
    for key, value in changes.items():
        block, name = key.split("__")
        table[block][name] = value
    return table


# Equations

def test_delay_follows_the_log_law():
    # 2 * 1 mV grows to 0.4 V in ln(200) time constants
    assert model.delay(BASE, 1e-3) == pytest.approx(-10e-12 + 50e-12 * math.log(200))
    assert model.delay(BASE, -1e-3) == model.delay(BASE, 1e-3)
    assert model.delay(BASE, 0.5e-3) - model.delay(BASE, 1e-3) == pytest.approx(50e-12 * math.log(2))
    assert model.delay(BASE, 0.0) == math.inf


def test_v_meta_resolves_in_exactly_the_limit():
    assert model.delay(BASE, model.v_meta(BASE)) == pytest.approx(model.T_LIMIT)
    assert model.v_meta(BASE) == pytest.approx(0.2 * math.exp(-(1e-9 + 10e-12) / 50e-12))


def test_error_probability():
    p = Parameters(**{**BASE.__dict__, "tau": 150e-12})
    meta = model.v_meta(p)
    assert model.error_probability(p, meta) == pytest.approx(0.5)
    assert model.error_probability(p, meta + p.sigma) == pytest.approx(0.158655, rel=1e-4)
    assert model.error_probability(p, meta + 2 * p.sigma) < model.error_probability(p, meta + p.sigma)
    assert model.error_probability(p, -(meta + p.sigma)) == model.error_probability(p, meta + p.sigma)


# Parameters from block runs

def test_parameters_from_runs():
    p = model.parameters_from_runs(runs())
    assert p.gain == pytest.approx(2.0)
    assert p.tau == pytest.approx(50e-12) and p.t0 == pytest.approx(-10e-12)
    assert p.offset == pytest.approx(0.2e-3) and p.sigma == pytest.approx(0.3e-3)
    assert p.trim_step == pytest.approx(0.4e-3)
    # V_trip carries the input above threshold of the regeneration run to its output time
    above = model.REGEN_INPUT - 0.2e-3
    assert p.v_trip == pytest.approx(2.0 * above * math.exp(610 / 50))
    assert model.delay(p, above) == pytest.approx(600e-12)


def test_reference_delay_takes_the_worse_sign():
    p = model.parameters_from_runs(runs())
    assert model.reference_delay(p) == pytest.approx(model.delay(p, 1.8e-3))
    q = model.parameters_from_runs(runs(trimdac__threshold_mid_mv=-0.2))
    assert model.reference_delay(q) == pytest.approx(model.delay(q, 1.8e-3))


@pytest.mark.parametrize("transistor, error", [(0.5e-9, 10.0), (0.625e-9, 12.0)])
def test_delay_error_is_a_magnitude(transistor, error):
    p = model.parameters_from_runs(runs())
    p = Parameters(**{**p.__dict__, "v_trip": p.v_trip})
    shift = 0.55e-9 - model.reference_delay(p)
    p = Parameters(**{**p.__dict__, "t0": p.t0 + shift})
    assert float(model.report(p, transistor)["delay_error_pct"]) == pytest.approx(error, abs=0.01)


@pytest.mark.parametrize("change", [{"regen__tau_ps": 0.0}, {"noise__gain_regen": -0.5}, {"noise__vn_mv": 0.0},
                                    {"trimdac__threshold_mid_mv": 1.6}])
def test_bad_runs_fail(change):
    with pytest.raises(ModelError):
        model.parameters_from_runs(runs(**change))


def test_saved_parameters(tmp_path, capsys):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(BASE.__dict__))
    assert model.load(path) == BASE
    assert model.main(["at", str(path), "--vin", "1e-3"]) == 0
    out = capsys.readouterr().out
    assert f"delay_ns = {model.delay(BASE, 1e-3) * 1e9:.4f}" in out


@pytest.mark.parametrize("text", ["", "{}", '{"tau": "fast"}', "[1, 2]"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.load(path)


def test_bench_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# The deck runner

def test_figures_are_read_once():
    lines = ["Doing analysis", "gain = 2.5", "tau_ps = 40", "note: x"]
    assert spice.figures(lines, ["gain", "tau_ps"], "run") == {"gain": 2.5, "tau_ps": 40.0}
    with pytest.raises(spice.SimulationError, match="0 times"):
        spice.figures(lines, ["vn_mv"], "run")
    with pytest.raises(spice.SimulationError, match="2 times"):
        spice.figures(lines + ["gain = 3"], ["gain"], "run")
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures(["gain = fast"], ["gain"], "run")


def test_compose_drops_the_cells_it_is_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider_cell a b\nrtop a b 2k\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    text = spice.compose(CASES / "divider.sp", header, netlist, {"ratio=0.25": "ratio=0.5"}, ())
    assert "divider_cell.cir" not in text
    assert f".include {netlist}" in text and "ratio=0.5" in text
    assert text.splitlines()[0].startswith("* test input")


def test_compose_keeps_other_includes_absolute(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    text = spice.compose(CASES / "divider.sp", netlist, netlist)
    assert f".include {CASES / 'divider_cell.cir'}" in text


@pytest.mark.parametrize("replacements", [{"ratio=0.3": "x"}, {"ratio": "r"}])
def test_compose_replacement_must_match_once(tmp_path, replacements):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n")
    with pytest.raises(spice.SimulationError, match="times"):
        spice.compose(CASES / "divider.sp", netlist, netlist, replacements)


def test_run_gives_the_known_answer(tmp_path):
    (tmp_path / ".spiceinit").write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider_cell a b\nrtop a b 1k\n.ends\n")
    setup = spice.Setup(netlist, netlist, tmp_path, 1.2, ())
    assert setup.run(CASES / "divider.sp", "divider", ["out_v"])["out_v"] == pytest.approx(0.25)
    # a 3k top resistor makes the ratio 0.1
    netlist.write_text(".subckt divider_cell a b\nrtop a b 3k\n.ends\n")
    assert setup.run(CASES / "divider.sp", "divider", ["out_v"])["out_v"] == pytest.approx(0.1)


def test_run_fails_on_a_missing_figure_and_a_broken_deck(tmp_path):
    (tmp_path / ".spiceinit").write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt divider_cell a b\nrtop a b 1k\n.ends\n")
    setup = spice.Setup(netlist, netlist, tmp_path, 1.2, ())
    with pytest.raises(spice.SimulationError, match="0 times"):
        setup.run(CASES / "divider.sp", "divider", ["vn_mv"])
    with pytest.raises(spice.SimulationError, match="failed"):
        setup.run(CASES / "divider.sp", "broken", ["out_v"], {"let out_v = v(out)": "let out_v = v(nowhere)"})
    with pytest.raises(spice.SimulationError, match="missing"):
        setup.run(tmp_path / "none.sp", "none", ["out_v"])
