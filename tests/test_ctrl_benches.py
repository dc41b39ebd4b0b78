"""Tests of the korq_ctrl command benches and the reading of their output."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import rtlsim  # noqa: E402

BENCH_NAMES = ["failures", "checks"]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_bench(script, workdir, root=ROOT):
    os.makedirs(workdir, exist_ok=True)
    return subprocess.run([sys.executable, os.path.join(root, "benches", script)], cwd=root,
                          env=dict(os.environ, SIGNOFF_DIR=str(workdir)), capture_output=True, text=True)


def figures(stdout):
    return rtlsim.counts(stdout, [line.split(" = ")[0] for line in stdout.splitlines()])


def copy_project(destination):
    for folder in ("rtl", "benches"):
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder),
                        ignore=shutil.ignore_patterns("__pycache__"))
    return destination


def write_bench(tmp_path, body):
    source = tmp_path / "rtl" / "case_tb.sv"
    source.parent.mkdir(exist_ok=True)
    source.write_text(f"module case_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return tmp_path


# ---- Reading the counts ----

def test_counts_of_a_passing_bench():
    assert rtlsim.counts(read("ctrl_bench_passing.txt"), BENCH_NAMES) == {"failures": 0, "checks": 27020}


def test_counts_of_a_failing_bench():
    assert rtlsim.counts(read("ctrl_bench_failing.txt"), BENCH_NAMES)["failures"] == 47


def test_counts_of_the_reset_test():
    assert rtlsim.counts(read("ctrl_reset_passing.txt"), ["unknown_outputs", "checks"]) == {
        "unknown_outputs": 0, "checks": 54}


@pytest.mark.parametrize("name", ["ctrl_bench_no_failures_line.txt", "ctrl_bench_garbled_count.txt",
                                  "ctrl_bench_negative_count.txt", "ctrl_bench_fraction_count.txt",
                                  "ctrl_bench_count_twice.txt"])
def test_garbled_or_missing_count_fails(name):
    with pytest.raises(RuntimeError):
        rtlsim.counts(read(name), BENCH_NAMES)


def test_empty_output_fails():
    with pytest.raises(RuntimeError, match="no unknown_outputs"):
        rtlsim.counts(read("ctrl_reset_empty.txt"), ["unknown_outputs", "checks"])


# ---- Runs that can't be trusted ----

def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="not found"):
        rtlsim.compile_sources([os.path.join(ROOT, "rtl", "korq_ctrl.sv")], str(tmp_path / "a.vvp"), str(tmp_path))


def test_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no such source"):
        rtlsim.compile_sources([str(tmp_path / "none.sv")], str(tmp_path / "a.vvp"), str(tmp_path))


def test_bench_without_its_count_fails(tmp_path, monkeypatch):
    write_bench(tmp_path, '    $display("checks = 3");\n    $finish;')
    monkeypatch.setattr(rtlsim, "ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no failures"):
        rtlsim.bench("case", ["rtl/case_tb.sv"], "case_tb", "failures", str(tmp_path))


def test_bench_with_no_checks_fails(tmp_path, monkeypatch):
    write_bench(tmp_path, '    $display("checks = 0");\n    $display("failures = 0");\n    $finish;')
    monkeypatch.setattr(rtlsim, "ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no checks"):
        rtlsim.bench("case", ["rtl/case_tb.sv"], "case_tb", "failures", str(tmp_path))


@pytest.mark.parametrize("stop", ['$fatal(1, "stopped");', '$error("wrong");\n    $finish;'])
def test_bench_stopped_by_an_error_fails(tmp_path, monkeypatch, stop):
    write_bench(tmp_path, f'    $display("checks = 1");\n    $display("failures = 0");\n    {stop}')
    monkeypatch.setattr(rtlsim, "ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="vvp exited|ERROR"):
        rtlsim.bench("case", ["rtl/case_tb.sv"], "case_tb", "failures", str(tmp_path))


def test_command_bench_exits_non_zero_when_the_rtl_does_not_compile(tmp_path):
    project = copy_project(tmp_path / "project")
    path = project / "rtl" / "korq_ctrl.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    result = run_bench("ctrl_bench.py", tmp_path / "run", root=str(project))
    assert result.returncode != 0
    assert "failures" not in result.stdout


# ---- The benches on the RTL ----

def test_ctrl_bench_passes(tmp_path):
    result = run_bench("ctrl_bench.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] == 0
    assert found["checks"] > 10000


def test_ctrl_reset_passes(tmp_path):
    result = run_bench("ctrl_reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == 0
    assert found["checks"] > 20


def test_planted_fault_fails_the_bench(tmp_path):
    project = copy_project(tmp_path / "project")
    patch = os.path.join(ROOT, "tests", "faults", "ctrl_rst_count.patch")
    subprocess.run(["patch", "-p1", "--quiet", "-i", patch], cwd=project, check=True)
    result = run_bench("ctrl_bench.py", tmp_path / "run", root=str(project))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


@pytest.mark.parametrize("original, slip", [
    # the second flop of every synchroniser left out: the logic acts a clock early
    ("in_sync <= in_meta;", "in_sync <= {cal_start, sen, sdi};"),
    # sdi through one flop and sen through two: the bits shift a clock out of line
    ("assign {start_s, sen_s, sdi_s} = in_sync;", "assign {start_s, sen_s} = in_sync[2:1];\n  assign sdi_s = in_meta[0];"),
])
def test_bench_counts_a_wrong_synchroniser(tmp_path, original, slip):
    project = copy_project(tmp_path / "project")
    path = project / "rtl" / "korq_ctrl.sv"
    text = path.read_text()
    assert original in text
    path.write_text(text.replace(original, slip, 1))
    result = run_bench("ctrl_bench.py", tmp_path / "run", root=str(project))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_reset_test_counts_an_unreset_flop(tmp_path):
    project = copy_project(tmp_path / "project")
    path = project / "rtl" / "korq_ctrl.sv"
    text = path.read_text()
    assert "busy       <= 1'b0;" in text
    path.write_text(text.replace("busy       <= 1'b0;", "busy       <= busy;", 1))
    result = run_bench("ctrl_reset.py", tmp_path / "run", root=str(project))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unknown_outputs"] > 0
