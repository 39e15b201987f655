# ----------------------------------------------------------------------------
# test_logic.py    Parsing of the logic testbench and reset test output
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))
import logic  # noqa: E402

# ============================================================================
# Self-checking testbench
# ============================================================================

BENCH_PASS = [
    "case offset_0mv: UV 0.00 mV code 16 fall 1.07972 V rise 1.10026 V, "
    "OV 0.00 mV code 16 fall 1.34969 V rise 1.37529 V, 61 cycles: pass",
    "case por_n_in_IDLE: reset at 20099.876 us, codes 19 and 12, 61 cycles after release: pass",
    "end of bench: 2 cases",
    "failures = 0",
]

BENCH_FAIL = [
    "FAIL offset_0mv: UV code 31, nearest 16",
    "FAIL offset_0mv: cal_fail raised",
    "case offset_0mv: UV 0.00 mV code 31 fall 1.08200 V rise 1.10260 V, "
    "OV 0.00 mV code 16 fall 1.34969 V rise 1.37529 V, 173 cycles: fail",
    "case por_n_in_IDLE: reset at 20099.876 us, codes 19 and 12, 61 cycles after release: pass",
    "end of bench: 2 cases",
    "failures = 2",
]


def test_bench_pass():
    assert logic.parse_logic_bench(BENCH_PASS) == 0


def test_bench_failures_counted():
    assert logic.parse_logic_bench(BENCH_FAIL) == 2


def test_bench_missing_count():
    with pytest.raises(logic.BenchError, match="failure count"):
        logic.parse_logic_bench(BENCH_PASS[:-1])


def test_bench_not_at_end():
    lines = BENCH_FAIL[:2] + ["failures = 2"]
    with pytest.raises(logic.BenchError, match="did not reach its end"):
        logic.parse_logic_bench(lines)


def test_bench_unparsed_line():
    lines = BENCH_PASS[:1] + ["WARNING: something odd"] + BENCH_PASS[1:]
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_logic_bench(lines)


def test_bench_count_disagrees_with_fail_lines():
    lines = BENCH_FAIL[:-1] + ["failures = 1"]
    with pytest.raises(logic.BenchError, match="FAIL lines"):
        logic.parse_logic_bench(lines)


def test_bench_case_count_disagrees():
    lines = BENCH_PASS[:1] + BENCH_PASS[2:]
    with pytest.raises(logic.BenchError, match="case lines"):
        logic.parse_logic_bench(lines)


def test_bench_failed_case_without_reason():
    lines = [BENCH_FAIL[2]] + BENCH_PASS[1:3] + ["failures = 0"]
    with pytest.raises(logic.BenchError, match="without a reason"):
        logic.parse_logic_bench(lines)


# ============================================================================
# Reset test
# ============================================================================

RESET_PASS = [
    "check por_n ov_en 1, asserted, other inputs unknown: 0 unknown",
    "check core_ok ov_en 1, asserted, other inputs unknown: 0 unknown",
    "end of reset test: 2 checks",
    "unknown_outputs = 0",
]

RESET_UNKNOWN = [
    "check por_n ov_en 1, asserted, other inputs unknown: 1 unknown: ov",
    "check core_ok ov_en 0, asserted, other inputs unknown: 2 unknown: rst_n code_ov[4]",
    "end of reset test: 2 checks",
    "unknown_outputs = 3",
]


def test_reset_pass():
    assert logic.parse_reset_test(RESET_PASS) == 0


def test_reset_unknowns_counted():
    assert logic.parse_reset_test(RESET_UNKNOWN) == 3


def test_reset_missing_count():
    with pytest.raises(logic.BenchError, match="unknown_outputs lines"):
        logic.parse_reset_test(RESET_PASS[:-1])


def test_reset_sum_disagrees():
    lines = RESET_UNKNOWN[:-1] + ["unknown_outputs = 0"]
    with pytest.raises(logic.BenchError, match="add to"):
        logic.parse_reset_test(lines)


def test_reset_unparsed_line():
    lines = ["VCD info: dumpfile written"] + RESET_PASS
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_reset_test(lines)


# ============================================================================
# Whole command on small stand-in testbenches
# ============================================================================

def run_stand_in(tmp_path, monkeypatch, text):
    source = tmp_path / "stand_in.sv"
    source.write_text(text)
    monkeypatch.setattr(logic, "BENCHES", {"logic_reset": {"top": "stand_in", "sources": [source]}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return logic.main()


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    assert run_stand_in(tmp_path, monkeypatch, "module stand_in;\n  initial begin\nendmodule\n") == 1
    assert "iverilog" in capsys.readouterr().err


def test_missing_count_fails(tmp_path, monkeypatch, capsys):
    text = ('module stand_in;\n'
            '  initial begin\n'
            '    $display("check por_n asserted: 0 unknown");\n'
            '    $display("end of reset test: 1 checks");\n'
            '  end\n'
            'endmodule\n')
    assert run_stand_in(tmp_path, monkeypatch, text) == 1
    captured = capsys.readouterr()
    assert "unknown_outputs =" not in captured.out
    assert "unknown_outputs lines" in captured.err


def test_stand_in_passes(tmp_path, monkeypatch, capsys):
    text = ('module stand_in;\n'
            '  initial begin\n'
            '    $display("check por_n asserted: 0 unknown");\n'
            '    $display("end of reset test: 1 checks");\n'
            '    $display("unknown_outputs = 0");\n'
            '  end\n'
            'endmodule\n')
    assert run_stand_in(tmp_path, monkeypatch, text) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out
