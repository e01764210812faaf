import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_times  # noqa: E402


def make_run(folder, bench, run, seconds):
    path = folder / bench / run
    path.mkdir(parents=True)
    (path / "run.sp").write_text("deck\n")
    (path / "run.log").write_text("log\n")
    os.utime(path / "run.sp", (1000, 1000))
    os.utime(path / "run.log", (1000 + seconds, 1000 + seconds))


def test_longest_and_total(tmp_path):
    make_run(tmp_path, "vco_cal", "tt", 600)
    make_run(tmp_path, "vco_cal", "ss", 1200)
    make_run(tmp_path, "ota_ac", "tt", 6)
    times = run_times.collect(str(tmp_path))
    assert times["vco_cal"] == {"ss": 1200, "tt": 600}
    text = run_times.table(times, "a test")
    row = [line for line in text.splitlines() if line.startswith("vco_cal")][0].split()
    assert row[1:] == ["2", "20.0", "30.0", "-"]


def test_transient_time_from_the_logs(tmp_path):
    make_run(tmp_path, "adc_cal", "tt", 900)
    make_run(tmp_path, "adc_cal", "ss", 1500)
    for run, seconds in (("tt", 600), ("ss", 1200)):
        log = tmp_path / "adc_cal" / run / "run.log"
        log.write_text(f"Transient analysis time = {seconds}\n")
        os.utime(log, (1000 + seconds + 300, 1000 + seconds + 300))
    analysis = run_times.analysis_times(str(tmp_path))
    assert analysis["adc_cal"] == {"tt": 600.0, "ss": 1200.0}
    row = [line for line in run_times.table(run_times.collect(str(tmp_path)), "x", analysis).splitlines()
           if line.startswith("adc_cal")][0].split()
    assert row[1:] == ["2", "25.0", "40.0", "30.0"]


def test_unfinished_run_is_left_out_and_empty_fails(tmp_path, capsys):
    (tmp_path / "adc_cal" / "tt").mkdir(parents=True)
    (tmp_path / "adc_cal" / "tt" / "run.sp").write_text("deck\n")
    assert run_times.collect(str(tmp_path)) == {}
    assert run_times.main([str(tmp_path)]) == 1
    assert run_times.main([str(tmp_path / "absent")]) == 1
