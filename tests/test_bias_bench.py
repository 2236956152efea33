"""The bias bench's line currents, on a stand-in whose lines carry known currents."""

import os
import re
import shutil
import subprocess

import pytest

from girt.offsets import MODELS, write_spiceinit
from tests.test_benches import ROOT

FAKE = ROOT / "tests" / "cases" / "fake_bias.cir"


def run_bias(tmp_path, stand_in=FAKE, **currents):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    body = (ROOT / "benches" / "bias.sp").read_text().splitlines()[1:]
    header = ["* bias on a stand-in", f".lib {MODELS}/models/cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2"]
    header += [f".param {name}={value:.12g}" for name, value in currents.items()]
    header.append(f".include {stand_in}")
    write_spiceinit(tmp_path)
    deck = tmp_path / "bias.sp"
    deck.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    return result, figures


@pytest.mark.parametrize("nmos, pmos", [(25e-6, 15e-6), (15e-6, 25e-6)])
def test_each_line_reads_its_own_current(tmp_path, nmos, pmos):
    result, figures = run_bias(tmp_path, fake_in=nmos, fake_ip=pmos)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["nmos_line_ua"] == pytest.approx(nmos * 1e6, rel=1e-3)
    assert figures["pmos_line_ua"] == pytest.approx(pmos * 1e6, rel=1e-3)
    assert figures["nmos_error_pct"] == pytest.approx(100 * (nmos / 20e-6 - 1), abs=0.1)
    assert figures["pmos_error_pct"] == pytest.approx(100 * (pmos / 20e-6 - 1), abs=0.1)


def test_an_undriven_line_reads_no_current(tmp_path):
    # the NMOS line left floating sits at 0 V, so its copy carries nothing and the row fails
    floating = tmp_path / "floating_bias.cir"
    floating.write_text(FAKE.read_text().replace("inmos vdd vbn {fake_in}\nxnmos vbn vbn vss vss", "xnmos nowhere nowhere vss vss"))
    result, figures = run_bias(tmp_path, stand_in=floating, fake_in=20e-6, fake_ip=20e-6)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["nmos_error_pct"] == pytest.approx(-100, abs=0.1)
    assert figures["pmos_error_pct"] == pytest.approx(0, abs=0.1)
