import pytest

import cpu_time


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_times_add_up_by_bench(tmp_path):
    write(tmp_path / "spec/scan/tt/run.log", "x\nTotal analysis time (seconds) = 120.5\n")
    write(tmp_path / "spec/scan/ss_cold/run.log", "Total analysis time (seconds) = 60\n")
    write(tmp_path / "spec/offset/tt_sample_1/sample.log", "Total analysis time (seconds) = 30\n")
    write(tmp_path / "spec/offset/tt_sample_1/nominal.log", "Total analysis time (seconds) = 31\n")
    write(tmp_path / "faults/struck/run/spec/qcrit/tt/run.log", "Total analysis time (seconds) = 300\n")
    totals = cpu_time.bench_times(tmp_path)
    assert totals == {"scan": pytest.approx(180.5), "offset": pytest.approx(61), "struck/qcrit": pytest.approx(300)}


def test_missing_folder_and_empty_logs_fail(tmp_path, capsys):
    with pytest.raises(FileNotFoundError):
        cpu_time.bench_times(tmp_path / "none")
    write(tmp_path / "spec/scan/tt/run.log", "Total elapsed time (seconds) = 3\n")
    assert cpu_time.bench_times(tmp_path) == {}
    import sys
    sys.argv = ["cpu_time.py", str(tmp_path)]
    assert cpu_time.main() == 1
    assert "ERROR" in capsys.readouterr().out
