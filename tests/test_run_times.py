import json
import os

from tools import run_times


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_times_from_file_times(tmp_path):
    spec = tmp_path / "spec"
    touch(spec / "clamp" / "tt" / "run.sp", 100)
    touch(spec / "clamp" / "tt" / "run.log", 330)
    touch(spec / "pgood" / "tt_sample_1" / "run.sp", 0)
    touch(spec / "pgood" / "tt_sample_1" / "run.log", 30)
    touch(spec / "pgood" / "tt_sample_2" / "run.sp", 0)
    touch(spec / "pgood" / "tt_sample_2" / "run.log", 40)
    touch(spec / "model" / "tt" / "header.spice", 10)
    touch(spec / "model" / "tt" / "command.log", 310)

    table = run_times.bench_times(spec)
    assert table["clamp"]["tt"] == (230, 1, 230, 230)
    assert table["pgood"]["tt"] == (70, 2, 30, 40)
    assert table["model"]["tt"] == (300, 1, 300, 300)
    assert "ss_cold" not in table["clamp"]


def test_checks_from_report(tmp_path, capsys):
    report = {"name": "ota", "checks": {"drc": {"status": "pass", "seconds": 12.5},
                                        "logic": {"status": "n/a", "seconds": 0.0}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    run_times.main([str(tmp_path)])
    printed = capsys.readouterr().out
    assert "| Configuration | drc (s) |" in printed
    assert "| ota | 12 |" in printed or "| ota | 13 |" in printed
    assert "logic" not in printed
