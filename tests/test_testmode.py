import math

import pytest

from girt import testmode
from girt.testmode import FrameError, decode_frames, falling_edges, read_columns

VDD = 1.2
PERIOD = 2e-9
STEP = 10e-12


def waveforms(bits_per_strobe, shift=0.0):
    """clk falling at 1 ns + k * 2 ns; tout and tvalid change 20 ps after each falling edge."""
    times, clock, tout, tvalid = [], [], [], []
    strobes = len(bits_per_strobe)
    steps = int((strobes + 1) * PERIOD / STEP)
    for index in range(steps):
        time = index * STEP
        phase = (time % PERIOD) / PERIOD
        clock.append(VDD if phase < 0.5 else 0.0)
        edge = math.floor((time - 1e-9 - 20e-12 - shift) / PERIOD)
        valid, data = bits_per_strobe[edge] if 0 <= edge < strobes else (0, 0)
        times.append(time)
        tvalid.append(VDD * valid)
        tout.append(VDD * data)
    return times, clock, tout, tvalid


def frame(count):
    bits = [int(bit) for bit in format(count, "07b")]
    return [(0, 0)] * 3 + [(1, bit) for bit in bits] + [(0, 0)] * 3


def test_known_counts_in_order():
    times, clock, tout, tvalid = waveforms(frame(37) + frame(64) + frame(0))
    assert decode_frames(times, clock, tout, tvalid, VDD) == [37, 64, 0]


def test_msb_first():
    # 0000011 read LSB first would be 96
    times, clock, tout, tvalid = waveforms(frame(3))
    assert decode_frames(times, clock, tout, tvalid, VDD) == [3]


def test_rising_edges_are_not_sampled():
    times, clock, tout, tvalid = waveforms(frame(37))
    edges = falling_edges(times, clock, VDD)
    assert len(edges) == 14
    assert all(abs((edge - 1e-9) / PERIOD - round((edge - 1e-9) / PERIOD)) < 0.01 for edge in edges)


def test_short_frame_fails():
    pattern = frame(37)
    del pattern[5]
    times, clock, tout, tvalid = waveforms(pattern)
    with pytest.raises(FrameError):
        decode_frames(times, clock, tout, tvalid, VDD)


def test_frame_cut_off_fails():
    times, clock, tout, tvalid = waveforms(frame(37)[:6])
    with pytest.raises(FrameError):
        decode_frames(times, clock, tout, tvalid, VDD)


def test_mid_level_fails():
    times, clock, tout, tvalid = waveforms(frame(37))
    tout = [VDD / 2] * len(tout)
    with pytest.raises(FrameError):
        decode_frames(times, clock, tout, tvalid, VDD)


def test_wrdata_columns(tmp_path):
    data = tmp_path / "run.dat"
    data.write_text(" 0 1.2 0 0 0 0\n 1e-9 0 1e-9 1.2 1e-9 0\n")
    assert read_columns(data, 3) == [[0.0, 1.2, 0.0, 0.0], [1e-9, 0.0, 1.2, 0.0]]


@pytest.mark.parametrize("text", ["", "0 1.2 0 0\n1e-9 0 1e-9 1.2\n", "0 1.2 0 x 0 0\n1 2 3 4 5 6\n",
                                  "0 nan 0 0 0 0\n1 2 3 4 5 6\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    data = tmp_path / "run.dat"
    data.write_text(text)
    with pytest.raises(FrameError):
        read_columns(data, 3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.dat", 3)


def test_missing_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(testmode, "LIBRARY", tmp_path / "absent.so")
    setup = testmode.tester.Setup(tmp_path / "h", tmp_path / "n", tmp_path, VDD)
    with pytest.raises(FrameError):
        testmode.write_deck(setup, 64, 0.0, "run")
