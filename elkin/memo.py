# Step outputs kept between runs

import hashlib
import json

from . import engine

STAMP = "inputs.json"


class MemoError(RuntimeError):
    """A step's kept outputs that cannot be read."""


def source_digest():
    """Digest of the package's code and deck templates, so any change to them runs every step again."""
    digest = hashlib.sha256()
    paths = sorted((engine.ROOT / "elkin").rglob("*.py")) + sorted(engine.DECKS.glob("*.sp"))
    for path in paths:
        digest.update(path.relative_to(engine.ROOT).as_posix().encode() + b"\0")
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def file_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


class Memo:
    """The outputs of one Python step, taken again while its inputs and the code are unchanged.

    The key covers the step's name and arguments, the configuration, the code, ngspice's version
    line and every input file by content. The stamp also records each output's digest, so an output that was
    edited or removed since runs the step again. Outputs too large to read on every run (the
    device tables, whose digests the index holds and the table reader checks) are held to their size.
    """

    def __init__(self, folder, step, setup, inputs, arguments="", stamp=STAMP):
        self.folder = folder
        self.step = step
        self.stamp = folder / stamp
        self.setup = setup
        self.inputs = list(inputs)
        self.arguments = arguments

    def key(self):
        """Digest of the step's inputs as they are now, or None while one of them is missing."""
        setup = self.setup
        digest = hashlib.sha256()
        digest.update(f"{self.step}\0{self.arguments}\0{setup.kit}\0{setup.corner.name}\0".encode())
        digest.update(setup.path.read_bytes())
        digest.update(source_digest().encode())
        # A step's outputs come from ngspice's runs, so another ngspice runs the step again
        digest.update(f"\0{engine.version_line()}\0".encode())
        for path in self.inputs:
            if not path.is_file():
                return None
            digest.update(f"\0{portable(path)}\0".encode())
            digest.update(hashlib.sha256(path.read_bytes()).digest())
        return digest.hexdigest()

    def shown_stamp(self):
        return shown(self.stamp)

    def fresh(self):
        """True when the last run of the step had these inputs and left every output as it wrote it."""
        try:
            kept = json.loads(self.stamp.read_text())
        except FileNotFoundError:
            return False
        except (OSError, ValueError) as error:
            raise MemoError(f"{self.step}: {shown(self.stamp)} cannot be read: {error}") from None
        if (not isinstance(kept, dict) or not isinstance(kept.get("outputs"), dict)
                or not isinstance(kept.get("present", {}), dict) or "key" not in kept):
            raise MemoError(f"{self.step}: {shown(self.stamp)} holds no key and outputs")
        key = self.key()
        if key is None or kept["key"] != key:
            return False
        for name, digest in kept["outputs"].items():
            path = engine.ROOT / name
            if not path.is_file() or file_digest(path) != digest:
                return False
        for name, size in kept.get("present", {}).items():
            path = engine.ROOT / name
            if not path.is_file() or path.stat().st_size != size:
                return False
        return True

    def record(self, name):
        """A kept JSON output of the step."""
        path = self.folder / name
        try:
            return json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise MemoError(f"{self.step}: {shown(path)} cannot be read: {error}") from None

    def keep(self, outputs, present=()):
        """Stamp the outputs that this run wrote, under its key."""
        self.stamp.unlink(missing_ok=True)
        key = self.key()
        if key is None:
            missing = [shown(path) for path in self.inputs if not path.is_file()]
            raise MemoError(f"{self.step}: its inputs {', '.join(map(str, missing))} are missing after the run")
        found, sizes = {}, {}
        for path in [*outputs, *present]:
            if not path.is_file():
                raise MemoError(f"{self.step}: the run wrote no {shown(path)}")
        for path in outputs:
            found[portable(path)] = file_digest(path)
        for path in present:
            sizes[portable(path)] = path.stat().st_size
        self.stamp.parent.mkdir(parents=True, exist_ok=True)
        self.stamp.write_text(json.dumps({"key": key, "outputs": found, "present": sizes}, indent=1))

    def forget(self):
        self.stamp.unlink(missing_ok=True)


def portable(path):
    """A path inside the project as its root-relative name, any other as it is."""
    try:
        return path.resolve().relative_to(engine.ROOT).as_posix()
    except ValueError:
        return path.resolve().as_posix()


def shown(path):
    try:
        return path.relative_to(engine.ROOT)
    except ValueError:
        return path
