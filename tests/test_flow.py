import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"

spec = importlib.util.spec_from_file_location("flow_run", HERE.parent / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def reports(tmp_path, final=None, route=None):
    """A reports folder holding the two cases, each optionally patched by a function of its text."""
    for case, name, patch in (("flow_finish.rpt", "6_finish.rpt", final), ("flow_route_drc.rpt", "5_route_drc.rpt", route)):
        text = (CASES / case).read_text()
        (tmp_path / name).write_text(patch(text) if patch else text)
    return tmp_path


def swap_corners(text):
    assert "corner slow" in text and "corner fast" in text
    return text.replace("corner slow", "corner other").replace("corner fast", "corner slow").replace("corner other", "corner fast")


def drop_section(title):
    def patch(text):
        banner = "=" * 74
        start = text.rindex(banner, 0, text.index(title))
        end = text.find(banner, start + len(banner))
        return text[:start] + (text[end:] if end >= 0 else "")
    return patch


# known figures

def test_known_figures(tmp_path):
    # 3 routing violations, 2 slew and 1 capacitance, setup worst at slow, hold worst at fast
    figures = run.read_figures(reports(tmp_path))
    assert figures == {"violations": 6, "setup_slack_ns": -0.0423, "hold_slack_ns": 0.0661}


def test_worst_corner_in_either_order(tmp_path):
    # now setup is worst at fast and hold at slow
    figures = run.read_figures(reports(tmp_path, final=swap_corners))
    assert figures == {"violations": 6, "setup_slack_ns": -0.0423, "hold_slack_ns": 0.0661}


def test_clean_route(tmp_path):
    figures = run.read_figures(reports(tmp_path, route=lambda text: ""))
    assert figures["violations"] == 3


# missing or garbled input

@pytest.mark.parametrize("title", [
    "finish worst slack at corner fast",
    "finish worst slack at corner slow",
    "finish max_fanout_violation_count",
])
def test_missing_section_fails(tmp_path, title):
    with pytest.raises(run.FlowError, match="no section"):
        run.read_figures(reports(tmp_path, final=drop_section(title)))


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.0661", "worst slack min 0.06.61"),
    ("worst slack max -0.0423", "worst slack max unconstrained"),
    ("max cap violation count 1", "max cap violation count one"),
])
def test_garbled_number_fails(tmp_path, old, new):
    with pytest.raises(run.FlowError, match="no line like"):
        run.read_figures(reports(tmp_path, final=lambda text: text.replace(old, new)))


def test_garbled_route_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="unexpected line"):
        run.read_figures(reports(tmp_path, route=lambda text: text.replace("violation type:", "violation kind:", 1)))


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    (reports(tmp_path) / name).unlink()
    with pytest.raises(run.FlowError, match=name):
        run.read_figures(tmp_path)
