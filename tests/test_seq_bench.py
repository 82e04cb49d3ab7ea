import pytest

from wimnpath import seq_bench
from wimnpath.seq_bench import BenchError

GOOD_LOG = """case wake_fast
wake_fast: bias_en 3, tia_en 6, lo_en 9, ready 19 clk_ref edges after wake
FAIL wake_slow at 3010.001 ns: ready is 0, model 1
failures = 1
checks = 15846
benches/wimn_seq_tb.sv:338: $finish called at 118797500 (1ps)
"""


# SUMMARY LINES

def test_good_log_parses():
    assert seq_bench.summary(GOOD_LOG, ("failures", "checks")) == {"failures": 1, "checks": 15846}


def test_missing_summary_fails():
    cut = GOOD_LOG.replace("checks = 15846\n", "")
    with pytest.raises(BenchError, match="checks"):
        seq_bench.summary(cut, ("failures", "checks"))


@pytest.mark.parametrize("line", ["failures = 1x", "failures = ", "failures = -1", "failures = 0.5"])
def test_garbled_number_fails(line):
    with pytest.raises(BenchError, match="unreadable"):
        seq_bench.summary(GOOD_LOG.replace("failures = 1", line), ("failures", "checks"))


def test_repeated_summary_fails():
    with pytest.raises(BenchError, match="2 'failures ='"):
        seq_bench.summary(GOOD_LOG + "failures = 0\n", ("failures",))


# TOOLS AND SOURCES

def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert seq_bench.main(tmp_path / "run") != 0
    output = capsys.readouterr().out
    assert "iverilog is not on PATH" in output
    assert "failures =" not in output


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    assert seq_bench.main(tmp_path / "run") != 0
    assert "no such source" in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_bench.main() != 0
    assert "Error" in capsys.readouterr().out
