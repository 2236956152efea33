from pathlib import Path

import pytest

from girt.pex_merge import MergeError, main, merge, parse_mirror, shared

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"
MIRROR = parse_mirror("inp:inn,x:y")


def devices(text):
    lines = [line.split() for line in text.splitlines() if line[:1] == "X"]
    return {fields[0]: (fields[1:6], dict(field.split("=") for field in fields[6:])) for fields in lines}


def number(text):
    scale = {"p": 1e-12, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_shared_fingers_merge_with_their_areas():
    merged = devices(merge(CASE.read_text(), MIRROR))
    # The two tail fingers, one drawn each way round, become one device of two
    nets, params = merged["X0"]
    assert nets == ["tail", "vbn", "vss", "vss", "sg13_lv_nmos"]
    assert params["m"] == "2" and params["w"] == "4u" and params["l"] == "1u"
    # X1 has its drain at vss, so its source areas count on the tail side
    assert number(params["ad"]) == pytest.approx((1e-12 + 5e-12) / 2)
    assert number(params["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert number(params["pd"]) == pytest.approx((4e-6 + 10e-6) / 2)
    assert number(params["ps"]) == pytest.approx((6e-6 + 8e-6) / 2)
    # The switch between x and y maps to itself under the mirror
    assert merged["X5"][1]["m"] == "2"
    assert "X1" not in merged and "X6" not in merged


def test_matched_fingers_keep_their_own_lines():
    text = merge(CASE.read_text(), MIRROR)
    merged = devices(text)
    for name in ("X2", "X3", "X4"):
        assert "m" not in merged[name][1]
    source = [line for line in CASE.read_text().splitlines() if line.startswith(("X2 ", "X3 "))]
    assert all(line in text.splitlines() for line in source)


def test_other_length_is_not_merged():
    merged = devices(merge(CASE.read_text(), MIRROR))
    assert "X7" in merged and "m" not in merged["X7"][1]


def test_capacitors_and_ports_stay():
    text = merge(CASE.read_text(), MIRROR)
    assert ".subckt pair inp inn x y clk tail vbn vdd vss" in text
    assert "Cw0 x y 1.5e-16" in text and "Cw1 tail vss 2e-16" in text
    assert text.rstrip().endswith(".ends pair")


def test_total_junction_area_is_kept():
    def total(text, keys):
        return sum(sum(number(params[key]) for key in keys) * int(params.get("m", "1"))
                   for _, params in devices(text).values())

    before, after = CASE.read_text(), merge(CASE.read_text(), MIRROR)
    assert total(after, ("ad", "as")) == pytest.approx(total(before, ("ad", "as")))
    assert total(after, ("pd", "ps")) == pytest.approx(total(before, ("pd", "ps")))


@pytest.mark.parametrize("nets, expected", [
    (("tail", "vbn", "vss", "vss"), True),
    (("x", "clk", "y", "vss"), True),
    (("y", "clk", "x", "vss"), True),
    (("x", "inp", "tail", "vss"), False),
    (("tail", "x", "y", "vss"), False),
])
def test_shared_devices(nets, expected):
    assert shared(nets, MIRROR) is expected


@pytest.mark.parametrize("text", ["", "x", "x:x", "x:y,y:z", "x:"])
def test_bad_mirror_fails(text):
    with pytest.raises(MergeError):
        parse_mirror(text)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(".ends pair\n", ""), "cut short"),
    (lambda t: t.replace(".subckt", "*.subckt"), "not an extracted cell"),
    (lambda t: t.replace("ad=1p pd=4u as=2p", "ad=1p pd=4u as=two"), "not a number"),
    (lambda t: t.replace(" ad=3p", ""), "no ad"),
    (lambda t: t.replace("X5 x clk y vss sg13_lv_nmos", "X5 x clk y vss sg13_hv_nmos"), "not a transistor"),
    (lambda t: t.replace("pre_layout=0\nX2", "pre_layout=0 m=2\nX2"), "already has m"),
    (lambda t: t.replace("X7 tail vbn vss vss", "X7 tail vbn"), "not a transistor"),
])
def test_garbled_input_fails(change, message):
    with pytest.raises(MergeError, match=message):
        merge(change(CASE.read_text()), MIRROR)


def test_command_line(tmp_path, capsys):
    target = tmp_path / "out" / "pair.spice"
    assert main([str(CASE), str(target), "--mirror", "inp:inn,x:y"]) == 0
    assert "8 fingers into 6 devices" in capsys.readouterr().out
    assert devices(target.read_text())["X0"][1]["m"] == "2"


def test_command_line_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--mirror", "x:y"]) == 1
    assert "none.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
