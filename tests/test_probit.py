import math

import numpy as np
import pytest

from girt.probit import Count, ProbitError, fit, main, probability, read_counts, write_counts


def sampled(offset, sigma, seed, strobes=64, span=3.0, inputs=11):
    generator = np.random.default_rng(seed)
    grid = offset + sigma * np.linspace(-span, span, inputs)
    return [Count(float(v), int(generator.binomial(strobes, probability(v, offset, sigma))), strobes) for v in grid]


def expected(offset, sigma, strobes=6400):
    grid = offset + sigma * np.linspace(-2.5, 2.5, 9)
    return [Count(float(v), round(strobes * probability(v, offset, sigma)), strobes) for v in grid]


# Known answers

@pytest.mark.parametrize("offset, sigma", [(0.7e-3, 0.35e-3), (-2.1e-3, 0.2e-3), (4.5e-3, 0.5e-3)])
def test_expected_counts_give_the_parameters(offset, sigma):
    result = fit(expected(offset, sigma))
    assert result.offset == pytest.approx(offset, abs=0.01 * sigma)
    assert result.sigma == pytest.approx(sigma, rel=0.02)


@pytest.mark.parametrize("offset, sigma, seed", [(0.7e-3, 0.35e-3, 1), (-0.7e-3, 0.35e-3, 2),
                                                 (-2.1e-3, 0.2e-3, 3), (2.1e-3, 0.5e-3, 4)])
def test_sampled_counts_recover_offset_and_sigma(offset, sigma, seed):
    # Within 3 standard errors, which a factor of 2 in sigma or a sign error would break
    result = fit(sampled(offset, sigma, seed))
    assert abs(result.offset - offset) <= 3 * result.offset_error
    assert abs(result.sigma - sigma) <= 3 * result.sigma_error
    assert result.offset_error < 0.15 * sigma and result.sigma_error < 0.3 * sigma
    assert (result.offset > 0) == (offset > 0)


def test_errors_shrink_with_strobes():
    few, many = fit(expected(1e-3, 0.3e-3, strobes=64)), fit(expected(1e-3, 0.3e-3, strobes=6400))
    assert many.offset_error == pytest.approx(few.offset_error / 10, rel=0.2)


def test_swapped_counts_move_the_offset():
    counts = expected(1e-3, 0.3e-3)
    mirrored = [Count(-c.vin, c.strobes - c.ones, c.strobes) for c in counts]
    assert fit(mirrored).offset == pytest.approx(-fit(counts).offset, abs=1e-6)


# Degenerate and bad input

def test_step_without_partial_counts_fails():
    counts = [Count(v * 1e-3, 0 if v < 0 else 64, 64) for v in (-2, -1, 1, 2)]
    with pytest.raises(ProbitError, match="between -1 and 1 mV"):
        fit(counts)


def test_too_few_inputs_fail():
    with pytest.raises(ProbitError, match="too few"):
        fit([Count(0.0, 30, 64), Count(1e-3, 50, 64)])


def test_file_round_trip(tmp_path):
    counts = sampled(-0.4e-3, 0.3e-3, 5)
    write_counts(tmp_path / "counts.csv", counts)
    again = read_counts(tmp_path / "counts.csv")
    assert [(c.ones, c.strobes) for c in again] == [(c.ones, c.strobes) for c in counts]
    assert all(math.isclose(a.vin, b.vin, rel_tol=1e-5) for a, b in zip(again, counts))


@pytest.mark.parametrize("cut", [1, 10, 30])
def test_truncated_file_fails(tmp_path, cut):
    path = tmp_path / "counts.csv"
    write_counts(path, sampled(0.0, 0.3e-3, 6))
    text = path.read_text()
    path.write_text(text[:-cut])
    with pytest.raises(ProbitError, match="cut short"):
        read_counts(path)


def test_file_missing_whole_rows_fails(tmp_path):
    path = tmp_path / "counts.csv"
    write_counts(path, sampled(0.0, 0.3e-3, 6))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))
    with pytest.raises(ProbitError, match="8 rows of the 11"):
        read_counts(path)


@pytest.mark.parametrize("row", ["0.1,12", "0.1,twelve,64", "0.1,70,64", "0.1,-1,64", "nan,3,64", "0.1,3,0", "0.1;3;64"])
def test_garbled_row_fails(tmp_path, row):
    path = tmp_path / "counts.csv"
    path.write_text(f"# girt counts, rows = 3\nvin_mv,ones,strobes\n-1,0,64\n{row}\n1,64,64\n")
    with pytest.raises(ProbitError, match="line 4"):
        read_counts(path)


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "counts.csv"
    path.write_text("-1,0,64\n0,30,64\n1,64,64\n")
    with pytest.raises(ProbitError, match="does not start"):
        read_counts(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ProbitError, match="cannot read"):
        read_counts(tmp_path / "none.csv")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "counts.csv"
    write_counts(path, expected(0.7e-3, 0.35e-3))
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "offset_mv = 0.7000" in out and "sigma_mv = 0.350" in out
    path.write_text("garbage")
    assert main([str(path)]) == 1
    assert "girt.probit" in capsys.readouterr().err
