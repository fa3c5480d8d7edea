# Logic bench tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

PASS = (CASES / "logic_tb_pass.log").read_text()
FAIL = (CASES / "logic_tb_fail.log").read_text()
CLEAN = (CASES / "logic_reset_clean.log").read_text()
UNKNOWN = (CASES / "logic_reset_unknown.log").read_text()


# Known logs

def test_passing_bench():
    assert logic_bench.read_bench(PASS) == 0


def test_failing_bench():
    assert logic_bench.read_bench(FAIL) == 19


@pytest.mark.parametrize("text, unknown", [(CLEAN, 0), (UNKNOWN, 2)], ids=["clean", "unknown"])
def test_reset(text, unknown):
    assert logic_bench.read_reset(text, "reset") == unknown


# Refused logs

@pytest.mark.parametrize("text, message", [
    ("", "prints no checks, failures"),
    (PASS.replace("failures = 0\n", ""), "prints no failures"),
    (PASS.replace("checks = 241", "checks = 0"), "made no checks"),
    (PASS.replace("failures = 0", "failures = none"), "not a count"),
    (PASS.replace("failures = 0", "failures = -1"), "not a count"),
    (PASS + "failures = 0\n", "prints failures twice"),
    (FAIL.replace("failures = 19", "failures = 18"), "counts 18 failures but reports 19"),
    (PASS.replace("failures = 0", "failures = 1"), "counts 1 failures but reports 0"),
], ids=["empty", "no failures", "no checks", "garbled", "negative", "twice", "fewer",
        "unreported"])
def test_refused_bench(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.read_bench(text)


@pytest.mark.parametrize("text, message", [
    ("", "prints no samples, unknown_outputs"),
    (CLEAN.replace("samples = 17", "samples = 0"), "took no samples"),
    (CLEAN.replace("unknown_outputs = 0", "unknown_outputs = 0.5"), "not a count"),
    (CLEAN.replace("unknown_outputs = 0\n", ""), "prints no unknown_outputs"),
], ids=["empty", "no samples", "garbled", "no figure"])
def test_refused_reset(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.read_reset(text, "reset")


# Tools

def test_reset_test_runs(tmp_path):
    text = logic_bench.simulate("reset_rtl", "reset_tb",
                                ["benches/logic/reset_tb.sv", "rtl/sequencer.sv"], tmp_path)
    print(text)
    assert logic_bench.read_reset(text, "reset_rtl") == 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module sequencer (input logic pd\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="compile reset_rtl failed"):
        logic_bench.simulate("reset_rtl", "reset_tb", ["benches/logic/reset_tb.sv", broken],
                             tmp_path)


def test_run_error_fails(tmp_path):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal_tb;\n  initial $fatal(1, \"stop\");\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="run fatal failed"):
        logic_bench.simulate("fatal", "fatal_tb", [fatal], tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--dir", str(tmp_path)]) == 1
    assert "iverilog is not installed" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert logic_bench.main(["--dir", str(tmp_path), "--routed", "build/nothing/6_final.v"]) == 1
    assert "6_final.v is missing" in capsys.readouterr().err
