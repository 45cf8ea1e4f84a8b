# Step outputs kept between runs

import json
import types

import pytest

from elkin import engine, memo
from elkin.memo import Memo, MemoError


@pytest.fixture
def step(tmp_path):
    """A step with one input, one output and one large output held to its size."""
    config = tmp_path / "kit.toml"
    config.write_text("[kit]\nname = 'synthetic'\n")
    setup = types.SimpleNamespace(kit="synthetic", corner=types.SimpleNamespace(name="tt"), path=config)
    folder = tmp_path / "step"
    folder.mkdir()
    source = tmp_path / "input.json"
    source.write_text('{"mu": 3.53}')
    outputs = [folder / "report.md"]
    present = [folder / "table.csv"]
    outputs[0].write_text("report\n")
    present[0].write_text("1,2,3\n")

    def make(arguments=""):
        return Memo(folder, "synthetic", setup, [source], arguments)

    return types.SimpleNamespace(make=make, setup=setup, folder=folder, source=source, outputs=outputs,
                                 present=present, config=config)


def kept(step, arguments=""):
    found = step.make(arguments)
    found.keep(step.outputs, present=step.present)
    return found


def test_unchanged_step_is_kept(step):
    print("the same inputs, code and outputs: the step stands")
    kept(step)
    assert step.make().fresh()


@pytest.mark.parametrize("change", ["input", "config", "output", "present size", "present removed", "arguments",
                                    "code", "ngspice", "stamp removed"])
def test_any_change_runs_the_step_again(step, change, monkeypatch):
    print(f"after a change of {change} the step runs again")
    kept(step)
    arguments = ""
    if change == "input":
        step.source.write_text('{"mu": 3.54}')
    elif change == "config":
        step.config.write_text("[kit]\nname = 'synthetic' \n")
    elif change == "output":
        step.outputs[0].write_text("report.\n")
    elif change == "present size":
        step.present[0].write_text("1,2,3,4\n")
    elif change == "present removed":
        step.present[0].unlink()
    elif change == "arguments":
        arguments = "inv_x1"
    elif change == "code":
        digest = memo.source_digest()
        monkeypatch.setattr(memo, "source_digest", lambda: digest[:-1] + ("0" if digest[-1] != "0" else "1"))
    elif change == "ngspice":
        line = engine.version_line()
        monkeypatch.setattr(engine, "version_line", lambda: line + ".1")
    else:
        step.make().forget()
    assert not step.make(arguments).fresh()


def test_missing_input_is_not_fresh_and_cannot_be_stamped(step):
    print("a missing input leaves the step to run, and a run that leaves it missing cannot be stamped")
    kept(step)
    step.source.unlink()
    found = step.make()
    assert not found.fresh()
    with pytest.raises(MemoError, match="input.json are missing after the run") as caught:
        found.keep(step.outputs)
    print(caught.value)


def test_output_the_run_did_not_write_fails(step):
    step.outputs[0].unlink()
    with pytest.raises(MemoError, match="the run wrote no") as caught:
        step.make().keep(step.outputs)
    print(caught.value)


@pytest.mark.parametrize("text", ["{not json", json.dumps(["key"]), json.dumps({"outputs": {}}),
                                  json.dumps({"key": "0", "outputs": [], "present": {}})])
def test_garbled_stamp_fails(step, text):
    found = step.make()
    found.stamp.write_text(text)
    with pytest.raises(MemoError) as caught:
        found.fresh()
    print(f"{text!r}: {caught.value}")


def test_kept_record_is_read_back(step):
    (step.folder / "record.json").write_text(json.dumps({"figure": 1.5}))
    assert step.make().record("record.json") == {"figure": 1.5}
    (step.folder / "record.json").write_text("{1.5")
    with pytest.raises(MemoError, match="cannot be read"):
        step.make().record("record.json")


def test_source_digest_follows_the_code(tmp_path, monkeypatch):
    print("a deck template or module edited in a copy of the package changes the digest")
    package = tmp_path / "elkin"
    decks = tmp_path / "decks"
    package.mkdir()
    decks.mkdir()
    (package / "stage.py").write_text("STEP = 1\n")
    (decks / "arc.sp").write_text("* arc\n")
    monkeypatch.setattr(memo.engine, "ROOT", tmp_path)
    monkeypatch.setattr(memo.engine, "DECKS", decks)
    first = memo.source_digest()
    (decks / "arc.sp").write_text("* arc \n")
    second = memo.source_digest()
    (package / "stage.py").write_text("STEP = 2\n")
    assert len({first, second, memo.source_digest()}) == 3


def test_stage_command_solves_once_for_the_same_inputs(tmp_path, monkeypatch):
    print("elkin stage solves again only after its inputs change")
    from elkin import cli, prediction
    build = tmp_path / "build"
    for name in ("fit/params.json", "tables/index.json", "tables/thresholds.csv"):
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text(name)
    config = tmp_path / "kit.toml"
    config.write_text("[kit]\n")
    header = tmp_path / "header.lib"
    header.write_text("library (kit) {}\n")
    setup = types.SimpleNamespace(kit="synthetic", corner=types.SimpleNamespace(name="tt"), path=config, build=build,
                                  liberty_header=header, digest=lambda: "0")
    calls = []

    def solve(setup, note="", names=None, log=print):
        calls.append(note)
        folder = setup.build / "stage"
        folder.mkdir(parents=True, exist_ok=True)
        record = {"cells": {}}
        (folder / "stage.json").write_text(json.dumps(record))
        (folder / "report.md").write_text("stage\n")
        return record

    monkeypatch.setattr(prediction, "write_stage", solve)
    for _ in range(2):
        cli.command_stage(setup, None, None)
    assert len(calls) == 1
    (build / "fit" / "params.json").write_text("fit again")
    cli.command_stage(setup, None, None)
    assert len(calls) == 2
