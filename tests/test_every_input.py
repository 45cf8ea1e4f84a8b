# Rings on every input

import pytest

from elkin import cells, cli, config, ring
from elkin.engine import Engine


def test_every_inverting_input_of_every_cell():
    found = ring.every_input(cli.BUILT)
    names = [item.name for item in found]
    print(", ".join(f"{item.name} ({item.stages} stages, sides {item.sides})" for item in found))
    assert names == ["ring_inv_x1_a", "ring_inv_x4_a", "ring_nand3_x1_a", "ring_nand3_x1_b", "ring_nand3_x1_c",
                     "ring_nor2_x2_a", "ring_nor2_x2_b", "ring_aoi21_x1_a1", "ring_aoi21_x1_a2", "ring_aoi21_x1_b1",
                     "ring_mux2_x1_s"]

    # Check each loop inverts under its side state and takes the stage count of its cell
    for item in found:
        topology = cells.topology(item.cell)
        assert topology.logic({**item.sides, item.pin: 0}) == 1 and topology.logic({**item.sides, item.pin: 1}) == 0
        assert item.stages == (11 if len(topology.inputs) == 1 else 7)
        assert item.fanout == 1
    assert found[4].sides == {"A": 1, "B": 1}
    assert found[9].sides == {"A1": 0, "A2": 0}
    assert found[10].sides == {"A0": 1, "A1": 0}


def test_mux_takes_a_ring_on_its_select_only():
    print("mux2_x1 passes A0 and A1 through without inverting, and S inverts with A0 = 1 and A1 = 0")
    found = ring.every_input(["mux2_x1"])
    print([(item.name, item.pin, item.sides) for item in found])
    assert [(item.pin, item.sides, item.stages) for item in found] == [("S", {"A0": 1, "A1": 0}, 7)]


class Follower:
    """A made-up cell whose output follows its only input."""

    name = "nokit_buf"
    inputs = ("A",)

    def logic(self, values):
        return values["A"]


def test_cell_with_no_inverting_input_is_left_out(monkeypatch):
    known = cells.topology
    monkeypatch.setattr(ring.cells, "topology", lambda name: Follower() if name == "nokit_buf" else known(name))
    with pytest.raises(ring.RingError, match="no input of nokit_buf inverts") as caught:
        ring.every_input(["nokit_buf"])
    print(caught.value)
    found = ring.every_input(["nokit_buf", "inv_x1"])
    print([item.name for item in found])
    assert [item.cell for item in found] == ["inv_x1"]


@pytest.mark.parametrize("extra", [["--cell", "inv_x1"], ["--stages", "5"], ["--pin", "A"], ["--side", "B=1"]])
def test_every_input_refuses_a_ring_of_the_command_line(extra, capsys):
    assert cli.main(["ring", "--every-input", "--no-direct", *extra]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "--every-input takes its rings from the built cells" in error


def test_ring_of_the_command_line_is_written_under_its_own_name(tmp_path, monkeypatch):
    written = {}

    def write_rings(setup, pool, note, rings, direct=True, folder=None):
        written.update(rings=[item.name for item in rings], folder=folder)
        folder = folder or setup.build / "ring"
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("ring.json", "report.md"):
            (folder / name).write_text("{}")
        return {"rings": [], "netlists": []}

    monkeypatch.setattr(ring, "write_rings", write_rings)
    arguments = cli.parser().parse_args(["ring", "--cell", "nand3_x1", "--stages", "7", "--pin", "C", "--no-direct"])
    setup = config.load(root=tmp_path)
    for path in cli.prediction_inputs(setup, []):
        if not path.exists():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("{}")
    pool = Engine(jobs=1, build=tmp_path, progress=False)
    cli.command_ring(setup, pool, arguments)
    print(written)
    assert written["rings"] == ["ring_nand3_x1_7"]
    assert written["folder"] == setup.build / "ring" / "ring_nand3_x1_7"

    # Check the configured rings and the rings on every input keep their folders
    cli.command_ring(setup, pool, cli.parser().parse_args(["ring", "--no-direct"]))
    assert written["folder"] is None and "ring_nand3_c" in written["rings"]
    cli.command_ring(setup, pool, cli.parser().parse_args(["ring", "--every-input", "--no-direct"]))
    assert written["folder"] == setup.build / "ring" / "every_input" and len(written["rings"]) == 11
