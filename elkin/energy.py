# Arc energy from measured charges

import math


def supply_energy(record, vdd):
    """Energy drawn from VPWR over the window; the source current is negative while it delivers."""
    return -vdd * record["qvpwr"]


def load_energy(record, vdd):
    """Energy the supply put into the load capacitor, only where the load was charged."""
    return vdd * max(record["qload"], 0.0)


def leakage_energy(record, vdd, i_before, i_after):
    """Static current of the state before the output's 50 % crossing and of the state after it."""
    return vdd * (i_before * (record["tout"] - record["tstart"]) + i_after * (record["tend"] - record["tout"]))


def internal_energy(record, vdd, i_before, i_after):
    return (supply_energy(record, vdd) - load_energy(record, vdd)
            - leakage_energy(record, vdd, i_before, i_after))


def pin_capacitance(record, vdd):
    """Charge the input source moved over its swing, divided by the swing."""
    return abs(record["qin"]) / vdd


def hidden_energy(record, vdd, i_before, i_after):
    """Internal energy of an input change that leaves the output still, its baseline split at the input's 50 % crossing."""
    leakage = vdd * (i_before * (record["tin"] - record["tstart"]) + i_after * (record["tend"] - record["tin"]))
    return supply_energy(record, vdd) - load_energy(record, vdd) - leakage


class ReadingError(ValueError):
    """A later reading that a point did not print."""


def reading(record, tag):
    """A point's record as read at one of its later window ends, refused where that reading is missing or not finite."""
    found = {}
    for name in ("qvpwr", "qload", "tend"):
        value = record.get(f"{name}_{tag}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadingError(f"the point has no finite {name}_{tag} ({value!r}), so its {tag} reading is missing")
        found[name] = float(value)
    return {**record, **found}
