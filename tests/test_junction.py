# Junction geometry of the cell netlists and the kit's junction model

import math
import re
from pathlib import Path

import pytest

from elkin import config, devices
from helpers import render, statements
from elkin.engine import Engine, Run

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))

PROBE = {"width": 1.0, "length": 0.15}
STEP = {"start": "50p", "stop": "150p", "end": "1n", "step": "1p", "step_v": 0.01}
GEOMETRY = ("ad", "as", "pd", "ps")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")



# Cell netlists

def subcircuits(text):
    """Ports and device lines of every subcircuit in a netlist."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": {word.lower() for word in words[2:]}, "devices": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].upper() in "XM":
            found[current]["devices"].append(line)
    return found


def device(line):
    words = line.split()
    values = {key.lower(): float(value) for key, value in ASSIGNMENT.findall(line)}
    return {"name": words[0], "drain": words[1].lower(), "source": words[3].lower(), "model": words[5],
            "values": values}


def strip(kind, width, settings):
    """Area and perimeter of one terminal by the strip rule, in um^2 and um."""
    if kind == "contacted":
        length = settings["kit"]["contacted_diffusion_um"]
        return width * length, 2 * (width + length)
    length = settings["kit"]["shared_diffusion_um"]
    return width * length / 2, width + length


def geometry_errors(text, settings):
    """Every device whose ad, as, pd or ps is missing, zero or off the strip rule."""
    errors = []
    for cell, body in subcircuits(text).items():
        # Count the terminals of each device kind on each net, which tells a shared strip from a contacted one
        terminals = {}
        for line in body["devices"]:
            found = device(line)
            kind = found["model"].lower()
            for net in (found["drain"], found["source"]):
                terminals.setdefault((net, kind), 0)
                terminals[(net, kind)] += 1
        for line in body["devices"]:
            found = device(line)
            values = found["values"]
            for key in GEOMETRY:
                if not values.get(key):
                    errors.append(f"{cell} {found['name']}: {key} is missing or zero")
            if any(not values.get(key) for key in GEOMETRY):
                continue
            width = values["w"]
            for terminal, area_key, perimeter_key in (("drain", "ad", "pd"), ("source", "as", "ps")):
                net = found[terminal]
                shared = net not in body["ports"] and terminals[(net, found["model"].lower())] >= 2
                kind = "shared" if shared else "contacted"
                area, perimeter = strip(kind, width, settings)
                # Netlists carry six significant digits
                for key, expected in ((area_key, area), (perimeter_key, perimeter)):
                    if not math.isclose(values[key], expected, rel_tol=5e-6):
                        errors.append(f"{cell} {found['name']}: {key} = {values[key]:g}, the {kind} rule gives "
                                      f"{expected:.6g} at W = {width:g} um")
    return errors


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    return config.load(root=tmp_path_factory.mktemp("junction"))


@pytest.fixture(scope="module")
def pool(setup):
    return Engine(jobs=2, build=setup.root, progress=False)


def test_cells_present():
    print(f"cell netlists: {', '.join(path.name for path in CELLS)}")
    assert CELLS, "no committed cells/*.spice"
    for path in CELLS:
        assert sum(len(body["devices"]) for body in subcircuits(path.read_text()).values()), f"{path.name}: no device"


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_geometry_nonzero(path):
    text = path.read_text()
    for body in subcircuits(text).values():
        for line in body["devices"]:
            values = device(line)["values"]
            print(f"{path.stem} {line.split()[0]}: " + " ".join(f"{key}={values.get(key)}" for key in GEOMETRY))
            for key in GEOMETRY:
                assert values.get(key, 0) > 0, f"{path.name}: {line.split()[0]} has no nonzero {key}"


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_geometry_follows_rule(path, setup):
    errors = geometry_errors(path.read_text(), setup.settings)
    print(f"{path.stem}: {len(errors)} rule errors")
    assert not errors, "\n".join(errors)


def test_rule_function_matches_hand(setup):
    # Check the product's strip rule against the hand formula at both kinds
    for width in (0.42, 0.65, 1.0, 2.29):
        for source, drain in (("contacted", "contacted"), ("shared", "contacted"), ("shared", "shared")):
            values = {key: float(value) for key, value in ASSIGNMENT.findall(
                devices.junctions(width, setup.settings, source=source, drain=drain))}
            ad, pd = strip(drain, width, setup.settings)
            source_area, source_perimeter = strip(source, width, setup.settings)
            for key, expected in (("ad", ad), ("pd", pd), ("as", source_area), ("ps", source_perimeter)):
                assert math.isclose(values[key], expected, rel_tol=5e-6), (width, source, drain, key)


def test_rule_check_catches_bad_geometry(setup):
    text = "\n".join(path.read_text() for path in CELLS)
    stacked = [line for body in subcircuits(text).values() for line in body["devices"]
               if device(line)["source"] not in body["ports"]]
    assert stacked, "no committed cell has a stack node, so the shared rule goes untested"
    line = stacked[0]
    area, _ = strip("contacted", device(line)["values"]["w"], setup.settings)

    # Give a shared stack node a contacted strip, then drop one drain area
    contacted = text.replace(line, re.sub(r"\bas=\S+", f"as={area:.6g}", line))
    zeroed = text.replace(line, re.sub(r"\bad=\S+", "ad=0", line))
    for name, variant in (("contacted stack node", contacted), ("zero ad", zeroed)):
        assert variant != text, name
        errors = geometry_errors(variant, setup.settings)
        print(f"{name}: {errors}")
        assert errors, f"{name} passed the rule check"


# Kit junction model

def lib_section(path, section):
    text = path.read_text()
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\s+{section}\s*$", text, re.M | re.S | re.I)
    assert match, f"{path.name} has no section {section}"
    return match[1]


def section_files(models, section):
    body = lib_section(models, section)
    return body, [models.parent / name.strip("\"'") for name in re.findall(r"^\.include\s+(\S+)", body, re.M | re.I)]


def parameter_definitions(text):
    """Top-level .param names and expressions of a SPICE text."""
    definitions, depth = {}, 0
    for line in statements(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        if depth or word != ".param":
            continue
        body = line[len(".param"):]
        names = list(re.finditer(r"([A-Za-z_]\w*)\s*=(?!=)", body))
        for number, match in enumerate(names):
            end = names[number + 1].start() if number + 1 < len(names) else len(body)
            definitions[match[1].lower()] = body[match.end():end].strip()
    return definitions


class Parameters:
    """Nominal values of the kit's parameters; Monte Carlo draws sit at their mean."""

    FUNCTIONS = {"gauss": lambda mean, *rest: mean, "agauss": lambda mean, *rest: mean, "exp": math.exp,
                 "sqrt": math.sqrt, "log": math.log, "abs": abs, "min": min, "max": max}

    def __init__(self, definitions):
        self.definitions = definitions
        self.values = {}

    def __getitem__(self, name):
        if name in self.FUNCTIONS:
            return self.FUNCTIONS[name]
        if name not in self.values:
            if name not in self.definitions:
                raise KeyError(f"parameter {name} is not defined in the kit's corner files")
            self.values[name] = self.evaluate(self.definitions[name])
        return self.values[name]

    def evaluate(self, expression):
        text = expression.replace("{", "(").replace("}", ")").replace("'", "").lower()
        return float(eval(text, {"__builtins__": {}}, self))


def model_bin(models_fet, subcircuit, width_m, length_m):
    """The model card a device of this size selects inside its subcircuit, with the card's text values."""
    text = models_fet.read_text()
    match = re.search(rf"^\.subckt\s+{subcircuit}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    assert match, f"{models_fet.name} has no subcircuit {subcircuit}"
    cards = {}
    for line in statements(match[1]):
        words = line.split()
        if words[0].lower() == ".model":
            cards[words[1]] = {key.lower(): value for key, value in ASSIGNMENT.findall(" ".join(words[3:]))}

    # Select by min <= value < max, with a little slack for the um to m scaling
    def inside(value, card, low, high):
        return float(card[low]) * (1 - 1e-9) <= value < float(card[high]) * (1 - 1e-9)

    chosen = [name for name, card in cards.items()
              if inside(width_m, card, "wmin", "wmax") and inside(length_m, card, "lmin", "lmax")]
    assert len(chosen) == 1, f"{len(chosen)} bins of {subcircuit} take W = {width_m:g} m, L = {length_m:g} m"
    return chosen[0], cards[chosen[0]]


def scale_of(files):
    for path in files:
        match = re.search(r"^\.options?\s+scale\s*=\s*([\d.eE+-]+)([a-z]?)", path.read_text(), re.M | re.I)
        if match:
            return float(match[1]) * {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}[match[2].lower()]
    raise AssertionError("no .option scale in the kit's section files")


def hand_junction(card, parameters, width_um, area_um2, perimeter_um, scale, temperature):
    """Drain junction capacitance at V_DB = 0 from the card, split into area, sidewall and gate edge."""
    def number(key, default=None):
        if key not in card:
            assert default is not None, f"the model card has no {key}"
            return default
        return parameters.evaluate(card[key])

    # Drain-side values fall back to the source side, as BSIM4 does
    cj = number("cjd", number("cjs"))
    cjsw = number("cjswd", number("cjsws"))
    cjswg = number("cjswgd", number("cjswgs"))
    delta = temperature - number("tnom", 27.0)
    for key in ("wlc", "wwc", "wwlc"):
        assert number(key, 0.0) == 0, f"{key} is nonzero, so the junction width has terms this calculation omits"
    junction_width = width_um * scale + number("xw", 0.0) - 2 * number("dwj", number("dwc", number("wint", 0.0)))

    # Take the gate edge out of the perimeter where the model counts it there (permod 1)
    perimeter = perimeter_um * scale
    if number("permod", 1.0) == 1:
        perimeter = max(perimeter - junction_width, 0.0)
    return {"area": cj * (1 + number("tcj", 0.0) * delta) * area_um2 * scale ** 2,
            "sidewall": cjsw * (1 + number("tcjsw", 0.0) * delta) * perimeter,
            "gate_edge": cjswg * (1 + number("tcjswg", 0.0) * delta) * junction_width}


@pytest.fixture(scope="module")
def hand(setup):
    """Hand junction capacitance of the probe with the rule's drain and with none, from the kit's files."""
    settings, corner = setup.settings, setup.corner
    body, files = section_files(setup.models, corner.section)
    definitions = parameter_definitions(body)
    for path in files:
        if path.name.startswith("parameters_") or path.name == "models_global.spice":
            definitions.update(parameter_definitions(path.read_text()))
    parameters = Parameters(definitions)
    scale = scale_of(files)
    models_fet = next((path for path in files if path.name == "models_fet.spice"), None)
    assert models_fet and models_fet.is_file(), f"section {corner.section} does not include models_fet.spice"

    name, card = model_bin(models_fet, settings["kit"]["nmos"], PROBE["width"] * scale, PROBE["length"] * scale)
    area, perimeter = strip("contacted", PROBE["width"], settings)
    found = {"bin": name, "scale": scale,
             "rule": hand_junction(card, parameters, PROBE["width"], area, perimeter, scale, corner.temp),
             "zero": hand_junction(card, parameters, PROBE["width"], 0.0, 0.0, scale, corner.temp)}
    print(f"{models_fet.name}: bin {name}, scale {scale:g}")
    for geometry in ("rule", "zero"):
        parts = found[geometry]
        print(f"hand {geometry}: " + ", ".join(f"{key} {value * 1e15:.4f} fF" for key, value in parts.items())
              + f", total {sum(parts.values()) * 1e15:.4f} fF")
    return found


@pytest.fixture(scope="module")
def simulated(setup, pool):
    """capbd of both probes at V_DB = 0 and their drain charge under a small drain step."""
    settings, corner = setup.settings, setup.corner
    rule = devices.junctions(PROBE["width"], settings)
    zero = re.sub(r"\b(ad|pd)=\S+", r"\1=0", rule)
    deck = render("junction.sp", models=setup.models, section=corner.section, options=setup.options,
                  temp=corner.temp, nmos=settings["kit"]["nmos"], rule=rule, zero=zero, **PROBE, **STEP)
    print(f"running the junction deck: rule {rule}, zero {zero}")
    values = pool.run_all([Run("junction", deck, expected=("capbd_rule", "capbd_zero", "qrule", "qzero"))],
                          label="junction")[0]["values"]

    # Turn source current into the charge the drain took per volt of step
    found = {"capbd_rule": values["capbd_rule"], "capbd_zero": values["capbd_zero"],
             "step_difference": -(values["qrule"] - values["qzero"]) / STEP["step_v"]}
    print(", ".join(f"{key} {value * 1e15:.4f} fF" for key, value in found.items()))
    return found


def test_kit_scale(hand):
    assert hand["scale"] == pytest.approx(1e-6)


def test_drain_junction_against_hand(hand, simulated):
    total = sum(hand["rule"].values())
    ratio = simulated["capbd_rule"] / total
    print(f"drain junction with the rule: ngspice {simulated['capbd_rule'] * 1e15:.4f} fF, hand {total * 1e15:.4f} fF,"
          f" ratio {ratio:.4f}")
    assert simulated["capbd_rule"] > 0
    assert 0.9 <= ratio <= 1.1


def test_step_difference_against_hand(hand, simulated):
    # The zero-geometry probe keeps its gate edge, so the difference holds only area and sidewall
    expected = hand["rule"]["area"] + hand["rule"]["sidewall"] - hand["zero"]["area"] - hand["zero"]["sidewall"]
    operating = simulated["capbd_rule"] - simulated["capbd_zero"]
    print(f"rule minus zero: step {simulated['step_difference'] * 1e15:.4f} fF, op {operating * 1e15:.4f} fF, "
          f"hand {expected * 1e15:.4f} fF")
    assert simulated["step_difference"] == pytest.approx(operating, rel=0.03)
    assert 0.9 <= simulated["step_difference"] / expected <= 1.1


def test_zero_geometry_keeps_gate_edge(hand, simulated):
    expected = sum(hand["zero"].values())
    print(f"zero geometry: ngspice {simulated['capbd_zero'] * 1e15:.4f} fF, hand gate edge {expected * 1e15:.4f} fF")
    assert 0.9 <= simulated["capbd_zero"] / expected <= 1.1
