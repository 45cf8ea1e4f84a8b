# OpenSTA runs of the benches

import shutil

import pytest

from elkin.checks.sta_run import read_values, run_sta
from elkin.checks.tables_bench import BenchError


def script(folder, text):
    path = folder / "probe.tcl"
    path.write_text(text)
    return path


def test_values_are_read_once_each():
    found = read_values("x\npower_w = 1.5e-4\nslew_ns = 0.02\n", ["power_w", "slew_ns"], "probe")
    assert found == {"power_w": 1.5e-4, "slew_ns": 0.02}


@pytest.mark.parametrize("text, message", [
    ("power_w = 1\n", "no slew_ns"),
    ("power_w = 1\nslew_ns = 2\npower_w = 1\n", "printed twice"),
    ("power_w = 1e-4W\nslew_ns = 2\n", "not a number"),
    ("power_w = nan\nslew_ns = 2\n", "not finite"),
    ("", "no power_w, slew_ns"),
])
def test_missing_repeated_or_garbled_values_fail(text, message):
    with pytest.raises(BenchError, match=message):
        read_values(text, ["power_w", "slew_ns"], "probe")


def test_a_warning_or_an_error_of_sta_fails(tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    print("sta on a script that prints one value")
    text = run_sta(script(tmp_path, 'puts "level = 3"\n'), tmp_path / "run", "good", {"level": 3})
    assert read_values(text, ["level"], "probe") == {"level": 3.0}

    print("sta on a variable passed in the environment")
    text = run_sta(script(tmp_path, 'puts "level = $::env(ELKIN_LEVEL)"\n'), tmp_path / "run", "env", {"level": 4})
    assert read_values(text, ["level"], "probe") == {"level": 4.0}

    print("sta on a missing pin, which is an error")
    with pytest.raises(BenchError, match="sta exited with 1"):
        run_sta(script(tmp_path, "get_pins nothing/A\n"), tmp_path / "run", "error", {})

    print("sta on a warning, which OpenSTA follows with exit 0")
    with pytest.raises(BenchError, match="Warning"):
        run_sta(script(tmp_path, 'sta::report_warn 1 "made-up warning"\nputs "level = 1"\n'), tmp_path / "run",
                "warning", {})

    print("sta on a script that does not exist")
    with pytest.raises(BenchError, match="does not exist"):
        run_sta(tmp_path / "none.tcl", tmp_path / "run", "none", {})
