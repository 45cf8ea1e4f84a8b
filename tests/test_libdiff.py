# Liberty table comparison

import re
from pathlib import Path

import pytest

from elkin import libdiff

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "libdiff"
OLD = CASES / "old.lib"
HAND = CASES / "hand_new.lib"
GRID = CASES / "grid_new.lib"
SAMPLE = ROOT / "doc" / "samples" / "elkin_tt.lib"

CELL_FALL = re.compile(r"\n *cell_fall \(delay_3x3\) \{.*?\}", re.S)


def quiet(line):
    pass


def figures(old, new):
    return libdiff.compare(old, new, progress=quiet).figures


def variant(tmp_path, name, *changes):
    """The old library with each change made at its one place."""
    text = OLD.read_text()
    for before, after in changes:
        assert text.count(before) == 1, f"{before!r} is not in old.lib exactly once"
        text = text.replace(before, after)
    path = tmp_path / name
    path.write_text(text)
    return path


def run(capsys, *arguments):
    code = libdiff.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed_figures(out):
    return dict(re.findall(r"^worst_ratio_(\w+) = (\S+)$", out, re.M))


# Ratios against hand arithmetic

def test_hand_ratio_of_each_kind(capsys):
    expected = {
        # cell_rise at (0.1 ns, 0.01 pF): |0.047 - 0.045| / max(0.05 * 0.045, 0.002) = 0.002 / 0.00225
        "delay": (0.002 / 0.00225, "inv_x1/Y/A/-/cell_rise", 0.1, 0.01),
        # fall_transition at (1 ns, 0.1 pF): |0.860 - 0.800| / max(0.05 * 0.800, 0.002) = 0.060 / 0.040
        "slew": (1.5, "inv_x1/Y/A/-/fall_transition", 1.0, 0.1),
        # fall_power at (0.01 ns, 0.001 pF): |0.0034 - 0.0030| / max(0.05 * 0.0030, 0.0005) = 0.0004 / 0.0005
        "energy": (0.8, "inv_x1/Y/A/-/fall_power", 0.01, 0.001),
        # hidden rise_power at 1 ns: |0.0188 - 0.0200| / max(0.05 * 0.0200, 0.0005) = 0.0012 / 0.001
        "hidden": (1.2, "inv_x1/A/-/-/rise_power", 1.0, None),
        # rise_capacitance: |0.00212 - 0.0021| / (0.01 * 0.0021) = 0.00002 / 0.000021
        "capacitance": (0.00002 / 0.000021, "inv_x1/A/-/-/rise_capacitance", None, None),
        # leakage_power when A: |1.025 - 1.0| / (0.01 * 1.0) = 0.025 / 0.01
        "leakage": (2.5, "inv_x1/-/-/A/leakage_power", None, None),
    }
    found = figures(OLD, HAND)
    for kind, (ratio, label, slew, load) in expected.items():
        figure = found[kind]
        print(f"{kind}: {figure.common.ratio:.6f} at {figure.common.label}, hand {ratio:.6f}")
        assert figure.common.ratio == pytest.approx(ratio, rel=1e-9)
        assert figure.common.label == label
        assert figure.common.slew == (None if slew is None else pytest.approx(slew))
        assert figure.common.load == (None if load is None else pytest.approx(load))

        # Equal grids, so interpolation lands on the same points
        assert figure.interpolated.ratio == pytest.approx(ratio, rel=1e-9)
        assert figure.interpolated_points == figure.common_points > 0

    code, out, _ = run(capsys, OLD, HAND)
    assert code == 0
    assert printed_figures(out) == {"delay": "0.8889", "slew": "1.5", "energy": "0.8", "hidden": "1.2",
                                    "capacitance": "0.9524", "leakage": "2.5"}
    assert ("delay: worst ratio 0.8889 at inv_x1/Y/A/-/cell_rise (slew 0.1 ns, load 0.01 pF), 18 points at common "
            "grid points; worst 0.8889 at new grid points by interpolation (18 points)") in out


# Bounds and their floors

BOUND_CASES = [
    # 4.99 % and 5.01 % of the 0.5 ns corner, where 5 % is 0.025 ns
    ("delay", "0.200, 0.240, 0.500", "0.200, 0.240, 0.52495", 0.02495 / 0.025, True),
    ("delay", "0.200, 0.240, 0.500", "0.200, 0.240, 0.52505", 0.02505 / 0.025, False),
    # 1.99 ps and 2.01 ps on the 10 ps corner, where 5 % is only 0.5 ps
    ("delay", "0.010, 0.020, 0.110", "0.01199, 0.020, 0.110", 0.00199 / 0.002, True),
    ("delay", "0.010, 0.020, 0.110", "0.01201, 0.020, 0.110", 0.00201 / 0.002, False),
    # 4.99 % and 5.01 % of the 46 fJ corner, where 5 % is 2.3 fJ
    ("energy", "0.0410, 0.0420, 0.0460", "0.0410, 0.0420, 0.0482954", 0.0022954 / 0.0023, True),
    ("energy", "0.0410, 0.0420, 0.0460", "0.0410, 0.0420, 0.0483046", 0.0023046 / 0.0023, False),
    # 0.49 fJ and 0.51 fJ on the 3 fJ corner, where 5 % is only 0.15 fJ
    ("energy", "0.0030, 0.0041, 0.0062", "0.00349, 0.0041, 0.0062", 0.00049 / 0.0005, True),
    ("energy", "0.0030, 0.0041, 0.0062", "0.00351, 0.0041, 0.0062", 0.00051 / 0.0005, False),
    # 0.49 fJ and 0.51 fJ on the 4 fJ hidden energy at 0.01 ns
    ("hidden", "0.0040, 0.0052, 0.0200", "0.00449, 0.0052, 0.0200", 0.00049 / 0.0005, True),
    ("hidden", "0.0040, 0.0052, 0.0200", "0.00451, 0.0052, 0.0200", 0.00051 / 0.0005, False),
]


BOUND_NAMES = ["delay 4.99 %", "delay 5.01 %", "delay 1.99 ps", "delay 2.01 ps", "energy 4.99 %", "energy 5.01 %",
               "energy 0.49 fJ", "energy 0.51 fJ", "hidden 0.49 fJ", "hidden 0.51 fJ"]


@pytest.mark.parametrize("kind, before, after, ratio, within", BOUND_CASES, ids=BOUND_NAMES)
def test_bound_just_inside_and_just_past(tmp_path, kind, before, after, ratio, within):
    new = variant(tmp_path, "bound.lib", (before, after))
    figure = figures(OLD, new)[kind]
    print(f"{kind} {before!r} -> {after!r}: ratio {figure.common.ratio:.6f} at {figure.common.label}")
    assert figure.common.ratio == pytest.approx(ratio, rel=1e-9)
    assert (figure.common.ratio < 1) == within
    assert figure.interpolated.ratio == pytest.approx(ratio, rel=1e-9)


# Worst pick

@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_worst_is_picked_in_either_order(tmp_path, order):
    # cell_rise 0.150 -> 0.153 is 0.003 / 0.0075 = 0.4, and 0.150 -> 0.1514 is 0.0014 / 0.0075
    # cell_fall 0.139 -> 0.1404 is 0.0014 / 0.00695, and 0.139 -> 0.1432 is 0.0042 / 0.00695
    if order == "larger first":
        rise, fall = "0.153", "0.1404"
        ratio, label = 0.003 / 0.0075, "inv_x1/Y/A/-/cell_rise"
    else:
        rise, fall = "0.1514", "0.1432"
        ratio, label = 0.0042 / 0.00695, "inv_x1/Y/A/-/cell_fall"
    new = variant(tmp_path, "worst.lib", ("0.030, 0.045, 0.150", f"0.030, 0.045, {rise}"),
                  ("0.027, 0.041, 0.139", f"0.027, 0.041, {fall}"))
    figure = figures(OLD, new)["delay"]
    print(f"{order}: worst {figure.common.ratio:.4f} at {figure.common.label}, "
          f"interpolated {figure.interpolated.ratio:.4f} at {figure.interpolated.label}")
    assert figure.common.ratio == pytest.approx(ratio, rel=1e-9)
    assert figure.common.label == figure.interpolated.label == label
    assert (figure.common.slew, figure.common.load) == (pytest.approx(0.1), pytest.approx(0.1))


# Grids that differ

def test_differing_grids_compare_common_points_and_interpolate():
    found = figures(OLD, GRID)
    delay = found["delay"]
    print(f"delay: {delay.common.ratio:g} over {delay.common_points} common points, interpolated "
          f"{delay.interpolated.ratio:.6f} at {delay.interpolated.label} over {delay.interpolated_points} points")

    # Each table keeps the old 3 by 3 grid as common points, where the values are unchanged
    assert delay.common_points == 9 + 9
    assert delay.common.ratio == 0

    # cell_rise gains 0.46 ns and 0.082 pF, cell_fall gains 1.5 ns, which lies outside the old grid
    assert delay.interpolated_points == 16 + 9

    # (0.46, 0.082) lies in the last interval of both axes, u = 0.36 / 0.9 = 0.4 and v = 0.072 / 0.09 = 0.8:
    # old = 0.6 * 0.2 * 0.045 + 0.4 * 0.2 * 0.240 + 0.6 * 0.8 * 0.150 + 0.4 * 0.8 * 0.500
    #     = 0.0054 + 0.0192 + 0.072 + 0.16 = 0.2566, new 0.2666, bound 0.05 * 0.2566
    old = 0.6 * 0.2 * 0.045 + 0.4 * 0.2 * 0.240 + 0.6 * 0.8 * 0.150 + 0.4 * 0.8 * 0.500
    assert old == pytest.approx(0.2566)
    assert delay.interpolated.ratio == pytest.approx(0.01 / (0.05 * 0.2566), rel=1e-9)
    assert delay.interpolated.label == "inv_x1/Y/A/-/cell_rise"
    assert (delay.interpolated.slew, delay.interpolated.load) == (pytest.approx(0.46), pytest.approx(0.082))
    for kind in ("slew", "energy", "hidden", "capacitance", "leakage"):
        assert found[kind].common.ratio == found[kind].interpolated.ratio == 0


COMMON_CASES = [
    # cell_rise on 2 by 2 common points, then 3 by 1
    ('values ("0.010, 0.020, 0.110"', 'index_1 ("0.01, 0.1, 2"); index_2 ("0.001, 0.01, 0.2"); '
     'values ("0.010, 0.020, 0.110"', 4, True),
    ('values ("0.010, 0.020, 0.110"', 'index_2 ("0.001, 0.02, 0.2"); values ("0.010, 0.020, 0.110"', 3, False),
    # hidden rise_power on 2 common points, then 1
    ('values ("0.0040, 0.0052, 0.0200"', 'index_1 ("0.01, 0.1, 2"); values ("0.0040, 0.0052, 0.0200"', 2, True),
    ('values ("0.0040, 0.0052, 0.0200"', 'index_1 ("0.01, 0.2, 2"); values ("0.0040, 0.0052, 0.0200"', 1, False),
]


@pytest.mark.parametrize("before, after, points, comparable", COMMON_CASES,
                         ids=["4 points", "3 points", "2 points on one index", "1 point on one index"])
def test_too_few_common_points_fail(tmp_path, capsys, before, after, points, comparable):
    new = variant(tmp_path, "common.lib", (before, after))
    code, out, err = run(capsys, OLD, new)
    problems = [line for line in out.splitlines() if line.startswith("cannot compare")]
    print(f"{points} common points: exit {code}, {problems[0] if problems else 'compared'}")
    if comparable:
        assert code == 0
        assert len(printed_figures(out)) == len(libdiff.KINDS)
    else:
        assert code == 1
        assert len(problems) == 1 and problems[0].startswith("cannot compare inv_x1/")
        assert "common index points" in problems[0]
        assert "no figures written" in err and not printed_figures(out)


# Missing tables and cells

def test_missing_table_fails_and_is_listed_when_allowed(tmp_path, capsys):
    text = OLD.read_text()
    assert len(CELL_FALL.findall(text)) == 1
    new = tmp_path / "short.lib"
    new.write_text(CELL_FALL.sub("", text))

    code, out, err = run(capsys, OLD, new)
    print(f"without --allow-missing: exit {code}, {err.strip()}")
    assert code == 1
    assert f"only in {OLD}: table inv_x1/Y/A/-/cell_fall" in out
    assert "1 name is found in one library only" in err and not printed_figures(out)

    code, out, err = run(capsys, OLD, new, "--allow-missing")
    print(f"with --allow-missing: exit {code}, delay figure {printed_figures(out).get('delay')}")
    assert code == 0
    assert f"only in {OLD}: table inv_x1/Y/A/-/cell_fall" in out
    assert "delay: worst ratio 0 at inv_x1/Y/A/-/cell_rise" in out and "9 points at common grid points" in out


def test_missing_cell_is_named(tmp_path, capsys):
    new = variant(tmp_path, "renamed.lib", ("cell (inv_x1)", "cell (inv_x2)"))
    code, out, err = run(capsys, OLD, new)
    print(f"renamed cell: exit {code}, {out.count('only in')} names listed")
    assert code == 1
    assert f"only in {OLD}: cell inv_x1" in out and f"only in {new}: cell inv_x2" in out
    assert out.count("only in") == 2


# Broken inputs

GARBLED = [
    ("wrong count", ('"0.030, 0.045, 0.150"', '"0.030, 0.045"'),
     "cell_rise: values row 2 holds 2 numbers, and index_2 has 3 points"),
    ("not a number", ('"0.0280, 0.0295, 0.0330"', '"0.0280, 0.02x5, 0.0330"'),
     "rise_power values: '0.02x5' is not a number"),
    ("scalar not a number", ("capacitance : 0.0020;", "capacitance : high;"),
     "pin A capacitance: 'high' is not a number"),
    ("unknown template", ("cell_fall (delay_3x3)", "cell_fall (delay_9x9)"),
     "cell_fall names the template delay_9x9, which the library does not define"),
    ("no time unit", ('time_unit : "1ns";', ""), "library header has no time_unit"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_library_fails(tmp_path, capsys, change, message):
    new = variant(tmp_path, "garbled.lib", change)
    code, out, err = run(capsys, OLD, new)
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert str(new) in err and message in err
    assert not printed_figures(out)


def test_missing_file_fails(tmp_path, capsys):
    absent = tmp_path / "absent.lib"
    code, out, err = run(capsys, absent, OLD)
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert f"{absent} does not exist" in err and not printed_figures(out)


def test_unreadable_file_fails(tmp_path, capsys):
    text = OLD.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:text.index("pin (Y)")] + "pin (Y) {\n  direction output;\n")
    code, out, err = run(capsys, OLD, cut)
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert f"{cut} cannot be read by liberty-parser" in err and not printed_figures(out)


# Sample library

def test_sample_against_itself_is_zero(capsys):
    code, out, _ = run(capsys, SAMPLE, SAMPLE)
    found = figures(SAMPLE, SAMPLE)
    for kind in libdiff.KINDS:
        figure = found[kind]
        print(f"{kind}: {figure.common.ratio:g} over {figure.common_points} points, "
              f"{figure.interpolated.ratio:g} over {figure.interpolated_points} interpolated")
        assert figure.common.ratio == figure.interpolated.ratio == 0
        assert figure.common_points > 0 and figure.interpolated_points > 0
    assert code == 0
    assert printed_figures(out) == {kind: "0" for kind in libdiff.KINDS}
