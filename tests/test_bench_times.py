import os

import pytest

from records.bench_times import TimesError, bench_times, longest, main, table


def make_run(spec, bench, folder, seconds, start=1_000_000.0, log="run.log"):
    path = spec / bench / folder
    path.mkdir(parents=True)
    (path / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (path / log).write_text("done\n")
    os.utime(path / f"{log}.cmd", (start, start))
    os.utime(path / log, (start + seconds, start + seconds))


def test_seconds_come_from_the_command_line_to_the_last_log_write(tmp_path):
    make_run(tmp_path, "chain", "tt", 40.0)
    make_run(tmp_path, "chain", "ss_hot", 57.0)
    times = bench_times(tmp_path)
    assert sorted(times["chain"]) == [("ss_hot", 57.0), ("tt", 40.0)]


def test_the_longest_is_taken_at_ss_hot_in_either_order(tmp_path):
    assert longest([("ss_hot", 30.0), ("ss_hot", 50.0), ("tt", 90.0)]) == (50.0, "ss_hot")
    assert longest([("ss_hot", 50.0), ("tt", 90.0), ("ss_hot", 30.0)]) == (50.0, "ss_hot")


def test_a_bench_without_ss_hot_gives_its_longest_run_anywhere():
    assert longest([("tt", 12.0), ("ff_cold", 20.0)]) == (20.0, "ff_cold")
    assert longest([("ff_cold", 20.0), ("tt", 12.0)]) == (20.0, "ff_cold")


def test_a_command_bench_is_timed_by_its_command_log(tmp_path):
    make_run(tmp_path, "model", "tt", 33.0, log="command.log")
    assert bench_times(tmp_path)["model"] == [("tt", 33.0)]


def test_samples_and_supplies_count_as_runs_of_their_corner(tmp_path):
    make_run(tmp_path, "chain_overload", "ss_hot_vdd_2.625", 70.0)
    make_run(tmp_path, "chain", "tt_sample_3", 45.0)
    make_run(tmp_path, "rx_startup_1m", "ss_cold_vdd_2.625_vdd_logic_1.32", 120.0)
    times = bench_times(tmp_path)
    assert times["chain_overload"] == [("ss_hot", 70.0)]
    assert times["chain"] == [("tt", 45.0)]
    assert times["rx_startup_1m"] == [("ss_cold", 120.0)]


def test_the_table_sums_run_seconds(tmp_path):
    make_run(tmp_path, "chain", "tt", 40.0)
    make_run(tmp_path, "chain", "ss_hot", 60.0)
    make_run(tmp_path, "ac", "tt", 5.0)
    text = table(bench_times(tmp_path))
    assert "| `chain` | 2 | 60 | ss_hot | 100 |" in text
    assert "| `ac` | 1 | 5 | tt | 5 |" in text
    assert text.splitlines()[-1] == "| all | 3 | | | 105 |"


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "chain", "tt", 40.0)
    (tmp_path / "chain" / "tt" / "run.log").unlink()
    with pytest.raises(TimesError, match="no run.log"):
        bench_times(tmp_path)


def test_a_folder_that_is_not_a_corner_fails(tmp_path):
    make_run(tmp_path, "chain", "typical", 40.0)
    with pytest.raises(TimesError, match="not a corner"):
        bench_times(tmp_path)


def test_a_parameter_without_its_value_fails(tmp_path):
    make_run(tmp_path, "chain", "tt_vdd_logic", 40.0)
    with pytest.raises(TimesError, match="not a corner"):
        bench_times(tmp_path)


def test_a_log_older_than_its_run_fails(tmp_path):
    make_run(tmp_path, "chain", "tt", -5.0)
    with pytest.raises(TimesError, match="older"):
        bench_times(tmp_path)


def test_a_missing_spec_folder_exits_nonzero(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    assert "no such folder" in capsys.readouterr().err
