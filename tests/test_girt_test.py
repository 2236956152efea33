"""Tests of the girt_test logic, in ngspice through d_cosim and in Icarus."""

import os
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "girt_test.sv"

FRAME = 71
COUNT = 64

# first strobe read, count and tvalid length of each frame in girt_test_cosim.sp
DECK_FRAMES = [
    (71, 37, 7), (142, 37, 7), (213, 37, 7),
    (284, 64, 7), (355, 64, 7),
    (516, 0, 7), (587, 0, 7),
]


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} not found")
    return path


def run_ngspice(deck, cosim_dir, cwd):
    env = dict(os.environ, GIRT_COSIM_DIR=str(cosim_dir))
    result = subprocess.run(
        [need("ngspice"), "-b", str(deck)], cwd=cwd, env=env,
        capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def decoded(log):
    frames = [tuple(int(float(field)) for field in match.groups())
              for match in re.finditer(
                  r"^girt_frame (\S+) (\S+) (\S+)$", log, re.MULTILINE)]
    errors = re.findall(r"^girt_error .*$", log, re.MULTILINE)
    return frames, errors


@pytest.fixture(scope="module")
def cosim_dir(tmp_path_factory):
    need("bash")
    out = tmp_path_factory.mktemp("cosim")
    result = subprocess.run(
        ["bash", str(ROOT / "rtl" / "build_cosim.sh"), str(out)],
        capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (out / "girt_test_cosim.so").is_file()
    assert (out / "girt_test_cosim.inc").is_file()
    return out


def test_cosim_counts(cosim_dir, tmp_path):
    # run from another folder, as a bench does
    status, log = run_ngspice(CASES / "girt_test_cosim.sp", cosim_dir, tmp_path)
    assert status == 0, log
    frames, errors = decoded(log)
    assert errors == []
    assert frames == DECK_FRAMES
    assert "girt_result pass" in log


def test_cosim_second_run_after_reset(cosim_dir, tmp_path):
    # A further analysis in one process needs reset, and destroy without it
    # leaves the logic silent. The first run ends with tvalid high.
    text = (CASES / "girt_test_cosim.sp").read_text()
    text = text.replace(
        ".include ../../benches/girt_test_logic.cir",
        f".include {ROOT / 'benches' / 'girt_test_logic.cir'}")
    main_run = "tran 10p 1200n 0 20p\n"
    assert main_run in text
    text = text.replace(
        main_run, "tran 10p 145n 0 20p\ndestroy all\nreset\n" + main_run)
    deck = tmp_path / "second_run.sp"
    deck.write_text(text)

    status, log = run_ngspice(deck, cosim_dir, tmp_path)
    assert status == 0, log
    frames, errors = decoded(log)
    assert errors == []
    assert frames == DECK_FRAMES


def test_cosim_missing_library_fails(tmp_path):
    # d_cosim only warns when it cannot load the library, and the run goes on
    missing = tmp_path / "missing"
    missing.mkdir()
    (missing / "girt_test_cosim.inc").write_text(
        f'.param girt_test_cosim="{missing}/girt_test_cosim.so"\n')
    status, log = run_ngspice(CASES / "girt_test_cosim.sp", missing, tmp_path)
    assert "failed to load" in log
    assert "girt_result pass" not in log
    assert decoded(log)[0] == []

    status, log = run_ngspice(
        CASES / "girt_test_cosim.sp", tmp_path / "none", tmp_path)
    assert status != 0
    assert "girt_result pass" not in log


BENCH = """
`timescale 1ps/1ps
module bench;
    logic clk = 1'b1, rst_n = 1'b1, test = 1'b0, dec = 1'b0;
    logic tout, tvalid;
    logic reset_seen = 1'b1;
    logic rst_at, test_at, dec_at;
    integer seed = SEED, edge_index = 0, density = 50, strobe, wait_ps;

    girt_test dut (.clk, .rst_n, .test, .dec, .tout, .tvalid);

    always #1000 clk = ~clk;

    always @(negedge rst_n) reset_seen = 1'b1;

    // log what each falling edge samples and the outputs it leaves
    always @(negedge clk) begin
        rst_at = rst_n;
        test_at = test;
        dec_at = dec;
        #1 $display("edge %0d %b %b %b %b %b %b", edge_index,
                    reset_seen, rst_at, test_at, dec_at, tout, tvalid);
        reset_seen = !rst_n;
        edge_index = edge_index + 1;
    end

    // decisions change 0.5 ns after each strobe
    initial begin
        for (strobe = 0; strobe < STROBES; strobe = strobe + 1) begin
            @(negedge clk);
            if (strobe % 150 == 0)
                case ($unsigned($random(seed)) % 4)
                    0: density = 0;
                    1: density = 100;
                    default: density = $unsigned($random(seed)) % 101;
                endcase
            #500 dec = ($unsigned($random(seed)) % 100) < density;
        end
        $finish;
    end

    // test toggles away from the falling edges
    initial begin
        forever begin
            @(negedge clk);
            repeat (test ? 60 + $unsigned($random(seed)) % 300
                         : 1 + $unsigned($random(seed)) % 12) @(negedge clk);
            wait_ps = 100 + $unsigned($random(seed)) % 1700;
            #(wait_ps) test = !test;
        end
    end

    // reset, then two pulses between edges
    initial begin
        #200 rst_n = 1'b0;
        #4300 rst_n = 1'b1;
        #(RESET1) rst_n = 1'b0;
        #700 rst_n = 1'b1;
        #(RESET2) rst_n = 1'b0;
        #3333 rst_n = 1'b1;
    end
endmodule
"""


def expected_outputs(edges):
    """tout and tvalid after each edge, from the frame rules alone."""
    expected = []
    start = None
    for index, edge in enumerate(edges):
        enabled = (index >= 2 and edges[index - 2]["test"] == "1"
                   and edges[index - 2]["rst_n"] == "1"
                   and edges[index - 1]["reset"] == "0"
                   and edges[index]["reset"] == "0")
        if not enabled:
            start = None
            expected.append(("0", "0"))
            continue
        if start is None:
            start = index
        position = (index - start) % FRAME
        if COUNT - 1 <= position < FRAME - 1:
            load = index - (position - (COUNT - 1))
            total = sum(edges[i]["dec"] == "1"
                        for i in range(load - COUNT + 1, load + 1))
            bit = (total >> (6 - (position - (COUNT - 1)))) & 1
            expected.append((str(bit), "1"))
        else:
            expected.append(("0", "0"))
    return expected


@pytest.mark.parametrize("seed", [3, 17])
def test_icarus_frames(tmp_path, seed):
    iverilog = need("iverilog")
    vvp = need("vvp")
    rng = random.Random(seed)
    bench = (BENCH.replace("SEED", str(seed))
             .replace("STROBES", "3000")
             .replace("RESET1", str(2000 * rng.randrange(500, 1000) + 300))
             .replace("RESET2", str(2000 * rng.randrange(500, 1000) + 300)))
    (tmp_path / "bench.sv").write_text(bench)
    compiled = subprocess.run(
        [iverilog, "-g2012", "-o", str(tmp_path / "bench.vvp"),
         str(tmp_path / "bench.sv"), str(RTL)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(
        [vvp, "-n", str(tmp_path / "bench.vvp")],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    edges = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "edge":
            assert int(fields[1]) == len(edges)
            edges.append(dict(zip(
                ("reset", "rst_n", "test", "dec", "tout", "tvalid"),
                fields[2:8])))
    assert len(edges) >= 3000

    expected = expected_outputs(edges)
    for index, edge in enumerate(edges):
        assert (edge["tout"], edge["tvalid"]) == expected[index], (
            f"edge {index}: tout, tvalid {edge['tout']}{edge['tvalid']}, "
            f"expected {''.join(expected[index])}")

    # the run must hold full frames of 0 and 64 as well as partial counts
    counts = []
    for index in range(1, len(edges) - 7):
        window = [edges[i]["tvalid"] for i in range(index - 1, index + 8)]
        if window == ["0"] + ["1"] * 7 + ["0"]:
            bits = "".join(edges[i]["tout"] for i in range(index, index + 7))
            counts.append(int(bits, 2))
    assert len(counts) > 20
    assert 0 in counts and COUNT in counts
    assert any(0 < count < COUNT for count in counts)
