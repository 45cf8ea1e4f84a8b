# Arc energy from measured charges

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
