import shutil
from pathlib import Path

import pytest

from girt import gates, power, spice
from test_benches import DEFAULTS, FAKES

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = CASES / "girt_test_gates.v"
SPEF = CASES / "girt_test_gates.spef"
LOAD = CASES / "clocked_load.cir"
PORTS = power.PORTS


def convert(tmp_path, verilog=None, spef=None):
    """The case converted, each file optionally patched by a function of its text."""
    paths = []
    for case, patch in ((VERILOG, verilog), (SPEF, spef)):
        path = tmp_path / case.name
        path.write_text(patch(case.read_text()) if patch else case.read_text())
        paths.append(path)
    return gates.convert(*paths, PORTS)


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in ("x", "c")}


def replace(old, new):
    def patch(text):
        assert old in text
        return text.replace(old, new, 1)
    return patch


# converter

def test_subcircuit_ports_and_pin_order(tmp_path):
    text = convert(tmp_path)
    assert ".subckt girt_test clk rst_n test dec tout tvalid vdd vss" in text.splitlines()
    lines = lines_of(text)
    # Q CLK D RESET_B, and XOR2's X A B, whatever order the Verilog names them in
    assert lines["xcount_0___DFF_NN0_"] == ["count_0_", "clknet", "_001_", "rst_n", "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert lines["x_002_"] == ["_001_", "count_0_", "dec", "vdd", "vss", "sg13g2_xor2_1"]
    assert lines["x_003_"] == ["tout", "count_0_", "test", "vdd", "vss", "sg13g2_and2_1"]


def test_unconnected_output_gets_its_own_node(tmp_path):
    lines = lines_of(convert(tmp_path))
    assert lines["x_004_"] == ["tvalid", "x_004__q_n_open", "clknet", "test", "rst_n", "vdd", "vss", "sg13g2_dfrbp_1"]
    assert lines["xFILLER_0_0"] == ["vdd", "vss", "sg13g2_fill_1"]


def test_wiring_capacitance_in_farads(tmp_path):
    # The case gives femtofarads, and count[0] reaches the SPEF through the name map, escaped
    capacitance = {name[1:]: float(fields[2]) for name, fields in lines_of(convert(tmp_path)).items() if name[0] == "c"}
    assert capacitance == pytest.approx({"_001_": 1.5e-15, "clknet": 4.25e-15, "count_0_": 3e-15, "clk": 2.5e-15,
                                         "dec": 0.5e-15, "rst_n": 6e-15, "test": 0.25e-15, "tout": 1e-15}, rel=1e-9)


def test_capacitance_unit_is_read(tmp_path):
    text = convert(tmp_path, spef=replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    assert lines_of(text)["cclk"] == ["clk", "vss", "2.5e-12"]


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_xor2_1 _002_", "sg13g2_xor9_1 _002_", "not one of the kit's standard cells"),
    (".B(dec),", ".B(dec,", "expected '\\)'"),
    ("wire _001_;", "wire [1:0] _001_;", "expected a name, found '\\['"),
    ("wire _001_;", "wire _001_;\n assign tout = test;", "'assign' has no place"),
    (".B(test),", ".B(),", "input B is not connected"),
    (".B(test),", "", "input B is not connected"),
    (".B(test),", ".E(test),", "no pin E"),
    (".B(dec),", ".B(1'b0),", "expected a name, found '1'"),
    (".D(_001_),", ".D(_009_),", "net _009_ on pin D is not declared"),
    ("wire clknet;", "wire clknet;\n wire count_0_;\n sg13g2_inv_1 extra (.A(clk), .Y(count_0_));", "already is"),
])
def test_verilog_outside_the_subset_fails(tmp_path, old, new, message):
    with pytest.raises(gates.GateError, match=message):
        convert(tmp_path, verilog=replace(old, new))


def drop_net(name):
    def patch(text):
        start = text.index(f"*D_NET {name} ")
        return text[:start] + text[text.index("*END", start) + len("*END"):]
    return patch


@pytest.mark.parametrize("spef, message", [
    (drop_net("*1"), "no \\*D_NET for _001_"),
    (drop_net("tout"), "no \\*D_NET for tout"),
    (replace("*D_NET *3 3", "*D_NET *3 3.0.1"), "cannot read"),
    (replace("*D_NET *3 3", "*D_NET *9 3"), "not in the name map"),
    (replace("*C_UNIT 1 FF\n", ""), "before \\*C_UNIT"),
    (replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "capacitance unit"),
    (replace("*D_NET dec 0.5", "*D_NET dec 0.5\n*D_NET clk 1"), "before the last one's \\*END"),
    (replace("*D_NET dec 0.5", "*D_NET spare 1\n*END\n\n*D_NET dec 0.5"), "nets that the netlist lacks: spare"),
])
def test_spef_that_does_not_fit_fails(tmp_path, spef, message):
    with pytest.raises(gates.GateError, match=message):
        convert(tmp_path, spef=spef)


def test_garbled_spef_line_fails(tmp_path):
    with pytest.raises(gates.GateError, match="cannot read 'D_NET"):
        convert(tmp_path, spef=replace("*D_NET dec 0.5", "D_NET dec 0.5"))


def test_wrong_ports_fail(tmp_path):
    with pytest.raises(gates.GateError, match="expected clk rst_n"):
        convert(tmp_path, verilog=lambda text: text.replace("tvalid", "tready"))


@pytest.mark.parametrize("missing", ["verilog", "spef", "cells"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"verilog": VERILOG, "spef": SPEF, "cells": spice.STANDARD_CELLS}
    paths[missing] = tmp_path / "absent"
    with pytest.raises(gates.GateError, match="cannot read"):
        gates.convert(paths["verilog"], paths["spef"], PORTS, paths["cells"])


# power reading

def stand_in_setup(tmp_path, supply_r):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    parameters = dict(DEFAULTS, fake_supply_r=supply_r, fake_cp=50e-15, fake_cn=50e-15)
    header = tmp_path / "header.spice"
    header.write_text("* stand-in blocks\n.temp 27\n.param vdd=1.2\n"
                      + "".join(f".param {name}={value:.12g}\n" for name, value in parameters.items()))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    # The stand-ins define their own load cells, so the kit's are left out
    return spice.Setup(header, FAKES, tmp_path, 1.2, libraries=())


def test_power_of_known_loads(tmp_path):
    # 20 uA and 1.2 V / 12 kohm in the analog part, 1 pF switched at 500 MHz in the logic
    figures = power.measure(stand_in_setup(tmp_path, 12e3), LOAD)
    analog = 1.2 * (20e-6 + 1.2 / 12e3) * 1e3
    logic = 1e-12 * 1.2 ** 2 * 500e6 * 1e3
    assert figures["analog_mw"] == pytest.approx(analog, rel=1e-3)
    assert figures["logic_mw"] == pytest.approx(logic, rel=0.02)
    assert figures["power_mw"] == pytest.approx(analog + logic, rel=0.02)


def test_dec_buffer_is_left_out(tmp_path):
    power.measure(stand_in_setup(tmp_path, 12e3), LOAD)
    deck = (tmp_path / "power.sp").read_text()
    assert power.DEC_BUFFER not in deck
    assert "xloadp1 loadp1 outp vdd vdd 0 sg13g2_nand2_1" in deck
    assert "xlogic clk rst_n test outp tout tvalid vdd_logic 0 girt_test" in deck


@pytest.mark.parametrize("count", [0, 2])
def test_harness_without_exactly_one_dec_buffer_fails(tmp_path, count):
    text = power.HARNESS.read_text()
    harness = tmp_path / "harness.cir"
    harness.write_text(text.replace(power.DEC_BUFFER, "\n".join([power.DEC_BUFFER] * count)))
    with pytest.raises(power.PowerError, match=f"{count} times"):
        power.harness_without_dec_buffer(harness)


def test_ngspice_error_fails(tmp_path):
    logic = tmp_path / "broken.cir"
    logic.write_text(LOAD.read_text().replace("cload load vss 1p", "cload load vss"))
    with pytest.raises(spice.SimulationError):
        power.measure(stand_in_setup(tmp_path, 12e3), logic)


@pytest.mark.parametrize("printed, message", [
    (["analog_mw = 0.14", "power_mw = 0.86"], "logic_mw 0 times"),
    (["analog_mw = 0.14", "logic_mw = 0.7.2", "power_mw = 0.86"], "not a number"),
    (["analog_mw = 0.14", "logic_mw = 0.72", "logic_mw = 0.72", "power_mw = 0.86"], "logic_mw 2 times"),
    (["analog_mw = 0.14", "logic_mw = nan", "power_mw = 0.86"], "positive power"),
    (["analog_mw = 0.14", "logic_mw = -0.72", "power_mw = -0.58"], "positive power"),
    (["analog_mw = 0.14", "logic_mw = 0.72", "power_mw = 0.72"], "not analog_mw \\+ logic_mw"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(spice, "run_batch", lambda *arguments, **options: printed)
    with pytest.raises((spice.SimulationError, power.PowerError), match=message):
        power.measure(stand_in_setup(tmp_path, 12e3), LOAD)


def test_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main(["--results", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FAKES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert power.main(["--results", str(tmp_path)]) == 1
    assert "6_final.v" in capsys.readouterr().err
