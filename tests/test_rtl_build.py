import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(target):
    return subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=600)


def test_lint_has_no_warning():
    result = make("lint")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stdout + result.stderr
    assert "%Error" not in result.stdout + result.stderr


def test_icarus_compiles_and_ftl_testbench_passes():
    result = make("icarus")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    assert "sorry" not in result.stderr.lower(), result.stderr
    assert "PASS" in result.stdout.splitlines()
    assert "FAIL" not in result.stdout
