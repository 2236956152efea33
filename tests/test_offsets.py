"""The offset of one mismatch seed on the schematic netlists, for make corners and the offset_schematic bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from girt import offsets, spice

ROOT = Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "toy_comparator.cir"

TOY_CELL = ".subckt toy_cell a b\n.ends toy_cell\n"
# a sign-off netlist with the right cell and ports that stops ngspice if it is ever included
BROKEN = ".subckt toy_cell a b\n.ends toy_cell\nxbroken a b nosuchcell\n"


@pytest.fixture(autouse=True)
def no_user_spiceinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def toy_folder(folder, seed=3, offset=-5e-3, header=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(offsets.header_text(seed) if header is None else header)
    (folder / "toy.spice").write_text(f"* toy schematic\n.param toy_offset={offset} toy_step=0.4m toy_drift=0 toy_garble=0\n{TOY_CELL}")
    (folder / "signoff.spice").write_text(BROKEN)
    offsets.write_spiceinit(folder)
    return folder


def run_bench(folder, *arguments, environment_changes=None):
    settings = dict(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "signoff.spice"),
                    SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD="1.2")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}
    environment |= settings | (environment_changes or {})
    (folder / "run").mkdir(exist_ok=True)
    offsets.write_spiceinit(folder / "run")
    done = subprocess.run([sys.executable, "-m", "girt.offsets", "bench", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


def toy_arguments(folder, netlist=None):
    return ["--netlist", str(netlist or folder / "toy.spice"), "--fragment", str(TOY), "--no-levels"]


# Header

def test_header_of_a_seed(tmp_path):
    text = offsets.header_text(17)
    lines = text.splitlines()
    assert lines.count(".option seed=17") == 1
    for library in ("cornerMOSlv.lib mos_tt_mismatch", "cornerMOShv.lib mos_tt_mismatch", "cornerRES.lib res_typ_mismatch",
                    "cornerCAP.lib cap_typ_mismatch", "cornerHBT.lib hbt_typ_mismatch", "cornerDIO.lib dio_tt"):
        assert f".lib {offsets.MODELS}/models/{library}" in lines
    assert f".include {offsets.MODELS}/models/sg13g2_bondpad.lib" in lines
    assert {".temp 27", ".param vdd=1.2"} <= set(lines)
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert offsets.header_seed(header) == 17


@pytest.mark.parametrize("change, message", [
    ((".option seed=17\n", ""), "0 '.option seed=N' lines"),
    ((".option seed=17\n", ".option seed=17\n.option seed=18\n"), "2 '.option seed=N' lines"),
    (("mos_tt_mismatch", "mos_tt"), "no MOS mismatch library"),
])
def test_header_without_its_draw_is_refused(tmp_path, change, message):
    header = tmp_path / "header.spice"
    header.write_text(offsets.header_text(17).replace(*change))
    with pytest.raises(offsets.OffsetError, match=message):
        offsets.header_seed(header)


# Cells against the sign-off netlist

def test_ports_read_continuations_and_stop_at_parameters():
    text = ".SUBCKT Cell a b\n+ c d params: w=1u\nr1 a b 1k\n.ends\n.subckt other x y l=2u\n.ends\n"
    assert spice.subcircuit_ports(text) == {"cell": ["a", "b", "c", "d"], "other": ["x", "y"]}


def test_project_schematic_has_the_sign_off_cells(tmp_path):
    schematic = offsets.write_schematic(tmp_path)
    cells = spice.subcircuit_ports(schematic.read_text())
    assert list(cells)[:2] == ["girt_bias", "girt_trimdac"] and list(cells)[-1] == "girt_core"
    netlist = tmp_path / "signoff.spice"
    netlist.write_text(".subckt girt_core inp inn pp pn x y clk outp outn vbn vbp vdd vss\n.ends\n")
    offsets.check_cells(schematic, netlist)


@pytest.mark.parametrize("netlist, message", [
    (".subckt girt_core inp inn pn pp x y clk outp outn vbn vbp vdd vss\n.ends\n", "has ports"),
    (".subckt girt_equaliser a b clk\n.ends\n", "has no schematic"),
    ("* nothing\n", "defines no subcircuit"),
])
def test_cells_that_differ_from_the_schematic_are_refused(tmp_path, netlist, message):
    schematic = offsets.write_schematic(tmp_path)
    (tmp_path / "signoff.spice").write_text(netlist)
    with pytest.raises(offsets.OffsetError, match=message):
        offsets.check_cells(schematic, tmp_path / "signoff.spice")


# Bench on the toy comparator

def test_bench_finds_the_toy_threshold(tmp_path):
    # threshold offset + step * (code - 63.5), -5 + 0.4 * 0.5 mV at code 64
    folder = toy_folder(tmp_path)
    done, figures = run_bench(folder, *toy_arguments(folder))
    assert done.returncode == 0, done.stderr
    assert figures["vos_mv"] == pytest.approx(-4.8, abs=0.01)
    assert figures["decisions"] > 2
    deck = (folder / "run" / "offset.sp").read_text()
    assert str(folder / "signoff.spice") not in deck
    assert f".include {folder / 'run' / 'schematic.spice'}" in deck.splitlines()


def test_the_broken_sign_off_netlist_would_fail(tmp_path):
    # the same file as the schematic stops the run, so the passing runs never include it
    folder = toy_folder(tmp_path)
    done, figures = run_bench(folder, *toy_arguments(folder, folder / "signoff.spice"))
    assert done.returncode != 0
    assert "vos_mv" not in figures


@pytest.mark.parametrize("setting, message", [
    (dict(SIGNOFF_HEADER=""), "SIGNOFF_HEADER"),
    (dict(SIGNOFF_NETLIST=""), "SIGNOFF_NETLIST"),
    (dict(SIGNOFF_HEADER="/nonexistent/header.spice"), "cannot read the header"),
    (dict(SIGNOFF_NETLIST="/nonexistent/cells.spice"), "cannot read $SIGNOFF_NETLIST"),
    (dict(SIGNOFF_SEED="4"), "draws seed 3"),
])
def test_bench_refuses_a_missing_input(tmp_path, setting, message):
    folder = toy_folder(tmp_path)
    done, figures = run_bench(folder, *toy_arguments(folder), environment_changes=setting)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


def test_bench_refuses_a_missing_schematic(tmp_path):
    folder = toy_folder(tmp_path)
    done, figures = run_bench(folder, *toy_arguments(folder, tmp_path / "missing.spice"))
    assert done.returncode != 0
    assert "cannot read the schematic netlist" in done.stderr
    assert not figures


@pytest.mark.parametrize("header, message", [
    (offsets.header_text(3).replace(".option seed=3", ".option seed=three"), "0 '.option seed=N' lines"),
    (offsets.header_text(3) + ".lib /nonexistent/cornerMOSlv.lib mos_tt_mismatch\n", "Could not find library file"),
    (offsets.header_text(3) + "garbled line\n", "bad syntax"),
])
def test_bench_refuses_a_garbled_header(tmp_path, header, message):
    folder = toy_folder(tmp_path, header=header)
    done, figures = run_bench(folder, *toy_arguments(folder))
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


# The project's schematic

def test_bench_and_sweep_draw_the_same_seed(tmp_path):
    # the bench simulates the schematic while $SIGNOFF_NETLIST holds the cells with a failing line
    folder = tmp_path / "bench"
    folder.mkdir()
    (folder / "header.spice").write_text(offsets.header_text(3))
    cells = spice.subcircuit_ports(offsets.write_schematic(tmp_path).read_text())
    (folder / "signoff.spice").write_text("".join(f".subckt {name} {' '.join(cells[name])}\n.ends\n"
                                                  for name in ("girt_bias", "girt_trimdac", "girt_core"))
                                          + "xbroken a b nosuchcell\n")
    done, figures = run_bench(folder)
    assert done.returncode == 0, done.stderr
    assert (folder / "run" / "schematic.spice").read_text() == "".join(path.read_text() for path in offsets.SCHEMATIC)

    sweep = tmp_path / "sweep"
    sweep.mkdir()
    offsets.write_schematic(sweep)
    swept = offsets.seed_offset(3, sweep)
    assert figures["vos_mv"] == pytest.approx(swept.vos * 1e3, abs=1e-4)
    assert figures["decisions"] == swept.decisions
    assert 0 < abs(figures["vos_mv"]) < 30
