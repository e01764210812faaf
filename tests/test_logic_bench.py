import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "logic_bench.py")
FINISH = "benches/logic/cal_ctrl_tb.sv:353: $finish called at 1163670000 (1ps)"


def bench_output(checks=940, failures=2, notes=None, finish=True):
    if notes is None:
        notes = [f"note: case {index}: code 9, the rule on the model's counts gives 10"
                 for index in range(failures)]
    lines = notes + [f"checks = {checks}", f"failures = {failures}"]
    if finish:
        lines.append(FINISH)
    return "\n".join(lines) + "\n"


def reset_output(samples=2238, unknown=0, finish=True):
    lines = [f"samples = {samples}", f"unknown_outputs = {unknown}"]
    if finish:
        lines.append("benches/logic/cal_ctrl_reset_tb.sv:93: $finish called at 22450000 (1ps)")
    return "\n".join(lines) + "\n"


def test_failures_with_notes():
    count, notes = logic_bench.failures(bench_output(failures=2))
    assert count == 2
    assert len(notes) == 2
    assert notes[0].startswith("note: case 0")


def test_clean_bench():
    assert logic_bench.failures(bench_output(failures=0)) == (0, [])


def test_unknown_outputs():
    assert logic_bench.unknown_outputs(reset_output(unknown=3)) == 3


@pytest.mark.parametrize("text", [
    bench_output(finish=False),
    bench_output(checks=0, failures=0),
    bench_output(failures=3, notes=["note: one"]),
    bench_output(checks=1, failures=2),
    bench_output().replace("failures = 2", "failures = two"),
    bench_output().replace("checks = 940\n", ""),
    bench_output() + "failures = 2\n",
    "",
])
def test_bad_bench_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.failures(text)


@pytest.mark.parametrize("text", [
    reset_output(finish=False),
    reset_output(samples=0),
    reset_output(samples=10, unknown=81),
    reset_output().replace("unknown_outputs = 0", "unknown_outputs = x"),
    reset_output().replace("samples = 2238\n", ""),
    "note: stray\n" + reset_output(),
])
def test_bad_reset_output(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_outputs(text)


def test_no_icarus(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    run = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "iverilog not found" in run.stderr


needs_icarus = pytest.mark.skipif(logic_bench.shutil.which("iverilog") is None,
                                  reason="Icarus is not installed")


def stub(tmp_path, body):
    source = tmp_path / "stub.sv"
    source.write_text(f"module stub;\n    {body}\nendmodule\n")
    return logic_bench.simulate("stub", [str(source)], str(tmp_path))


@needs_icarus
def test_simulation_with_finish(tmp_path):
    text = stub(tmp_path, 'initial begin $display("checks = 1"); $display("failures = 0"); $finish; end')
    assert logic_bench.failures(text) == (0, [])


@needs_icarus
def test_simulation_without_finish(tmp_path):
    text = stub(tmp_path, 'initial begin $display("checks = 1"); $display("failures = 0"); end')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.failures(text)


@needs_icarus
def test_simulation_at_cycle_limit(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        stub(tmp_path, 'initial $fatal(1, "cycle limit of 10 clocks reached");')


@needs_icarus
def test_compile_error(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        stub(tmp_path, "initial begin")
