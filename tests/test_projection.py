# CI projection from ngspice counts

import json
import subprocess
import sys
from pathlib import Path

import pytest

from elkin.checks import projection

ROOT = Path(__file__).resolve().parent.parent

BUDGET = {"cores": 2, "limit_minutes": 55, "cpu_per_iteration_s": 0.001, "load_cpu_per_session_s": 8.0,
          "overhead_minutes": 5.0}


def kind(iterations, accepted=0, rejected=0, points=0):
    return {"points": points, "iterations": iterations, "transient_iterations": iterations,
            "accepted": accepted, "rejected": rejected}


def write_ledger(folder, part, sessions, counts, pid=1000):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{part}-{pid}.json"
    path.write_text(json.dumps({"part": part, "pid": pid, "sessions": sessions, "cpu_s": 0.0, "load_cpu_s": 0.0,
                                "counts": counts, "written": 1766350000.0}))
    return path


def write_budget(folder, **changes):
    """A kit file holding only a [budget] table; a change of None leaves the key out."""
    values = {**BUDGET, **changes}
    lines = ["[budget]"] + [f"{key} = {json.dumps(value)}" for key, value in values.items() if value is not None]
    path = folder / "budget.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_three_parts(folder):
    """The ledger of the hand calculation."""
    write_ledger(folder, "main", 45, {"grid": kind(1_500_000, 600_000, 3_000, 4_000),
                                      "pilot": kind(500_000, 200_000, 1_000, 1_000)})
    write_ledger(folder, "tests", 10, {"grid": kind(400_000, 150_000, 500, 900)})
    write_ledger(folder, "signoff", 5, {"ring": kind(120_000, 40_000, 100, 0)})


def run(folder, config, capsys):
    code = projection.main([str(folder), "--config", str(config)])
    captured = capsys.readouterr()
    last = (captured.out.splitlines() or [""])[-1]
    print(f"{Path(folder).name}: exit {code}, {last or captured.err.strip()}")
    return code, captured.out, captured.err


# Sums and projection

def test_hand_calculation(tmp_path):
    write_three_parts(tmp_path)
    sums = projection.add_up(projection.read_folder(tmp_path))

    # Sessions 45 + 10 + 5 = 60, iterations 1,500,000 + 500,000 + 400,000 + 120,000 = 2,520,000,
    # accepted 600,000 + 200,000 + 150,000 + 40,000 = 990,000, rejected 3,000 + 1,000 + 500 + 100 = 4,600.
    assert sums["all"] == {"files": 3, "sessions": 60, "iterations": 2_520_000, "accepted": 990_000,
                           "rejected": 4_600}
    assert sums["main"] == {"files": 1, "sessions": 45, "iterations": 2_000_000, "accepted": 800_000,
                            "rejected": 4_000}

    # CPU: 2,520,000 x 0.001 s = 2,520 s, plus 60 sessions x 8 s = 480 s, so 3,000 s.
    # Minutes: 3,000 s / 2 cores / 60 = 25.00, plus 5.00 of overhead = 30.00.
    # By part: main 2,000 + 360 = 2,360 s, tests 400 + 80 = 480 s, signoff 120 + 40 = 160 s.
    budget = {key: float(value) for key, value in BUDGET.items()}
    minutes = projection.project(sums["all"], budget)
    print(f"all {sums['all']}, {minutes:.4f} min")
    assert projection.cpu_seconds(sums["all"], budget) == pytest.approx(3_000.0)
    assert projection.cpu_seconds(sums["main"], budget) == pytest.approx(2_360.0)
    assert projection.cpu_seconds(sums["tests"], budget) == pytest.approx(480.0)
    assert projection.cpu_seconds(sums["signoff"], budget) == pytest.approx(160.0)
    assert minutes == pytest.approx(30.0)
    assert projection.within(minutes, budget)


@pytest.mark.parametrize("extra, shown, code", [
    (-12_000, "54.99", 0),
    (0, "55.00", 0),
    (12_000, "55.01", 1),
])
def test_limit(extra, shown, code, tmp_path, capsys):
    # At 0.0001 s an iteration and 8 s a session, 150 sessions take 1,200 s and 48,000,000 iterations
    # take 4,800 s, so 6,000 s / 2 cores / 60 = 50 min, plus 5 = 55.00. 12,000 iterations are 1.2 s
    # of CPU, which is 0.01 min on two cores.
    config = write_budget(tmp_path, cpu_per_iteration_s=0.0001)
    folder = tmp_path / "counts"
    write_ledger(folder, "main", 100, {"grid": kind(40_000_000)})
    write_ledger(folder, "tests", 40, {"grid": kind(6_000_000)})
    write_ledger(folder, "signoff", 10, {"ring": kind(2_000_000 + extra)})

    code_found, out, _ = run(folder, config, capsys)
    lines = out.splitlines()
    assert f"ci_projection_minutes = {shown}" in lines
    verdict = "within" if code == 0 else "past"
    assert lines[-1] == f"projection {shown} min, {verdict} 55 min"
    assert code_found == code


def test_two_files_of_one_part_add_up(tmp_path, capsys):
    write_three_parts(tmp_path)
    write_ledger(tmp_path, "main", 3, {"grid": kind(20_000, 7_000, 30), "effort": kind(5_000, 2_000, 0)},
                 pid=2000)
    write_ledger(tmp_path, "main", 0, {}, pid=3000)

    code, out, _ = run(tmp_path, write_budget(tmp_path), capsys)
    assert code == 0
    main_line = next(line for line in out.splitlines() if line.startswith("main "))
    assert "3 files" in main_line and "48 sessions" in main_line and "2,025,000 iterations" in main_line

    sums = projection.add_up(projection.read_folder(tmp_path))
    print(f"main {sums['main']}")
    assert sums["main"] == {"files": 3, "sessions": 48, "iterations": 2_025_000, "accepted": 809_000,
                            "rejected": 4_030}
    assert sums["all"]["sessions"] == 63
    assert sums["all"]["iterations"] == 2_545_000


def test_an_unnamed_part_counts_toward_the_total(tmp_path):
    write_three_parts(tmp_path)
    write_ledger(tmp_path, "unnamed", 2, {"grid": kind(80_000)})
    sums = projection.add_up(projection.read_folder(tmp_path))
    print(f"unnamed {sums['unnamed']}, all {sums['all']}")
    assert sums["unnamed"]["sessions"] == 2
    assert sums["all"]["sessions"] == 62
    assert sums["all"]["iterations"] == 2_600_000
    assert list(sums)[-1] == "all"


def test_a_part_that_simulated_nothing_is_present(tmp_path, capsys):
    write_ledger(tmp_path, "main", 45, {"grid": kind(2_000_000)})
    write_ledger(tmp_path, "tests", 0, {})
    write_ledger(tmp_path, "signoff", 0, {})
    code, out, _ = run(tmp_path, write_budget(tmp_path), capsys)
    assert code == 0
    assert any(line.startswith("tests ") and "0 sessions" in line for line in out.splitlines())


# Missing and garbled ledgers

@pytest.mark.parametrize("part", projection.PARTS)
def test_missing_part_fails(part, tmp_path, capsys):
    folder = tmp_path / "counts"
    write_three_parts(folder)
    (folder / f"{part}-1000.json").unlink()
    code, out, err = run(folder, write_budget(tmp_path), capsys)
    assert code == 1
    assert f"no ledger file of part {part}" in err
    assert "ci_projection_minutes" not in out


def test_empty_folder_names_every_part(tmp_path, capsys):
    folder = tmp_path / "counts"
    folder.mkdir()
    code, _, err = run(folder, write_budget(tmp_path), capsys)
    assert code == 1
    assert "no ledger file of part main, tests, signoff" in err


def test_missing_folder_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent", write_budget(tmp_path), capsys)
    assert code == 1
    assert "absent: no such ledger folder" in err
    assert "ci_projection_minutes" not in out


def good_entry():
    return {"part": "tests", "pid": 1000, "sessions": 10, "cpu_s": 0.0, "load_cpu_s": 0.0,
            "counts": {"grid": kind(400_000, 150_000, 500, 900)}, "written": 1766350000.0}


def without(entry, key):
    return {name: value for name, value in entry.items() if name != key}


def with_count(field, value):
    entry = good_entry()
    entry["counts"]["grid"][field] = value
    return entry


def without_count(field):
    entry = good_entry()
    del entry["counts"]["grid"][field]
    return entry


@pytest.mark.parametrize("text, cause", [
    ("{\"part\": \"tests\", ", "is not JSON"),
    ("[1, 2]", "is not a JSON object"),
    (json.dumps(with_count("accepted", -1)), "count grid.accepted = -1 is not a whole number of zero or more"),
    (json.dumps(with_count("iterations", 1.5)), "count grid.iterations = 1.5 is not a whole number"),
    (json.dumps(with_count("rejected", "3")), "count grid.rejected = '3' is not a whole number"),
    (json.dumps(with_count("points", True)), "count grid.points = True is not a whole number"),
    (json.dumps(without_count("accepted")), "the grid entry lacks \"accepted\""),
    (json.dumps(without_count("points")), "the grid entry lacks \"points\""),
    (json.dumps({**good_entry(), "counts": {"grid": [1, 2, 3, 4]}}), "the grid entry [1, 2, 3, 4] is not an object"),
    (json.dumps(without(good_entry(), "counts")), "has no \"counts\""),
    (json.dumps({**good_entry(), "counts": [1]}), "counts [1] is not an object"),
    (json.dumps(without(good_entry(), "part")), "has no \"part\""),
    (json.dumps({**good_entry(), "part": 7}), "part 7 is not a name"),
    (json.dumps(without(good_entry(), "sessions")), "has no \"sessions\""),
    (json.dumps({**good_entry(), "sessions": -1}), "sessions -1 is not a whole number"),
    (json.dumps({**good_entry(), "sessions": 2.0}), "sessions 2.0 is not a whole number"),
])
def test_garbled_ledger_fails(text, cause, tmp_path, capsys):
    folder = tmp_path / "counts"
    write_three_parts(folder)
    bad = folder / "tests-2000.json"
    bad.write_text(text)
    with pytest.raises(projection.ProjectionError) as caught:
        projection.read_ledger(bad)
    assert cause in str(caught.value)

    code, out, err = run(folder, write_budget(tmp_path), capsys)
    assert code == 1
    assert f"{bad}: " in err and cause in err
    assert "ci_projection_minutes" not in out


# Budget constants

def test_committed_budget_reads():
    budget = projection.load_budget()
    print(f"config/sky130.toml [budget] {budget}")
    assert set(budget) == set(projection.CONSTANTS)
    assert all(value > 0 for key, value in budget.items() if key != "overhead_minutes")


@pytest.mark.parametrize("key", projection.CONSTANTS)
def test_missing_constant_fails(key, tmp_path, capsys):
    write_three_parts(tmp_path / "counts")
    code, _, err = run(tmp_path / "counts", write_budget(tmp_path, **{key: None}), capsys)
    assert code == 1
    assert f"[budget] has no {key}" in err


@pytest.mark.parametrize("key, value, cause", [
    ("cores", 0, "cores = 0 is not a positive number"),
    ("cpu_per_iteration_s", -0.0001, "cpu_per_iteration_s = -0.0001 is not a positive number"),
    ("load_cpu_per_session_s", "8", "load_cpu_per_session_s = '8' is not a positive number"),
    ("limit_minutes", True, "limit_minutes = True is not a positive number"),
    ("overhead_minutes", -1.0, "overhead_minutes = -1.0 is not zero or more"),
])
def test_garbled_constant_fails(key, value, cause, tmp_path):
    with pytest.raises(projection.ProjectionError) as caught:
        projection.load_budget(write_budget(tmp_path, **{key: value}))
    print(caught.value)
    assert cause in str(caught.value)


def test_zero_overhead_is_allowed(tmp_path):
    budget = projection.load_budget(write_budget(tmp_path, overhead_minutes=0))
    write_three_parts(tmp_path / "counts")
    minutes = projection.project(projection.add_up(projection.read_folder(tmp_path / "counts"))["all"], budget)
    print(f"no overhead: {minutes:.4f} min")
    assert minutes == pytest.approx(25.0)


@pytest.mark.parametrize("text, cause", [
    ("[spice]\noptions = \"\"\n", "has no [budget] table"),
    ("[budget\n", "cannot be read"),
])
def test_budget_table_missing_or_garbled_fails(text, cause, tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text(text)
    with pytest.raises(projection.ProjectionError) as caught:
        projection.load_budget(path)
    print(caught.value)
    assert cause in str(caught.value)


def test_missing_config_fails(tmp_path, capsys):
    write_three_parts(tmp_path / "counts")
    code, _, err = run(tmp_path / "counts", tmp_path / "absent.toml", capsys)
    assert code == 1
    assert "absent.toml: cannot be read" in err


# Command line

def test_main_end_to_end(tmp_path, capsys):
    write_three_parts(tmp_path / "counts")
    code, out, _ = run(tmp_path / "counts", write_budget(tmp_path), capsys)
    lines = out.splitlines()
    assert code == 0
    assert lines[0] == f"read 3 ledger files from {tmp_path / 'counts'}"
    assert [line.split()[0] for line in lines[2:6]] == ["main", "tests", "signoff", "all"]
    assert "3000.0 s projected CPU" in lines[5]
    assert lines[-2] == "ci_projection_minutes = 30.00"
    assert lines[-1] == "projection 30.00 min, within 55 min"


def test_command_line_reads_the_committed_budget(tmp_path):
    write_three_parts(tmp_path / "counts")
    budget = projection.load_budget()
    sums = projection.add_up(projection.read_folder(tmp_path / "counts"))
    expected = projection.project(sums["all"], budget)

    result = subprocess.run([sys.executable, "-m", "elkin.checks.projection", str(tmp_path / "counts")],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    print(result.stdout)
    assert f"ci_projection_minutes = {expected:.2f}" in result.stdout.splitlines()
    assert result.returncode == (0 if projection.within(expected, budget) else 1)
    assert not list((tmp_path / "counts").glob("unnamed-*.json"))
