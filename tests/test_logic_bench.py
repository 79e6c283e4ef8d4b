from pathlib import Path

import pytest

from logic.bench import BenchError, main, summary

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("case, figure, total, value", [
    ("logic_failures.txt", "failures", "checks", 3),
    ("logic_reset_clean.txt", "unknowns", "samples", 0),
    ("logic_reset_unknowns.txt", "unknowns", "samples", 24),
])
def test_known_counts(case, figure, total, value):
    assert summary(read(case), figure, total) == value


@pytest.mark.parametrize("case, figure, total, words", [
    ("logic_watchdog.txt", "failures", "checks", "no summary line"),
    ("logic_two_summaries.txt", "failures", "checks", "2 summary lines"),
    ("logic_garbled_count.txt", "failures", "checks", "garbled summary"),
    ("logic_repeated_field.txt", "failures", "checks", "garbled summary"),
    ("logic_nothing_checked.txt", "failures", "checks", "counts no checks"),
    ("logic_uncounted_failure.txt", "failures", "checks", "counts no failures"),
    ("logic_more_failures_than_checks.txt", "failures", "checks", "5 failures in 3 checks"),
    ("logic_reset_clean.txt", "failures", "checks", "not ['checks', 'failures']"),
    ("logic_failures.txt", "unknowns", "samples", "not ['samples', 'unknowns']"),
])
def test_a_bad_summary_is_refused(case, figure, total, words):
    with pytest.raises(BenchError) as raised:
        summary(read(case), figure, total)
    assert words in str(raised.value)


def test_an_empty_output_is_refused():
    with pytest.raises(BenchError):
        summary("", "failures", "checks")


def no_figure(output):
    return "failures =" not in output and "unknowns =" not in output


def test_a_compile_error_gives_no_figure(tmp_path, capsys):
    assert main(["--rtl", str(CASES / "logic_broken.sv"), "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert no_figure(captured.out)
    assert "iverilog failed" in captured.err


def test_a_missing_source_gives_no_figure(tmp_path, capsys):
    assert main(["--rtl", str(tmp_path / "los_ctrl.sv"), "--folder", str(tmp_path)]) == 1
    assert no_figure(capsys.readouterr().out)


def test_without_iverilog_there_is_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert no_figure(captured.out)
    assert "iverilog is not on PATH" in captured.err
