# ----------------------------------------------------------------------
#  stress.py   stress probability and bias of every PMOS
# ----------------------------------------------------------------------

import dataclasses
import itertools
import math

from jiage import models, spice
from jiage.netlist import read_subcircuit


@dataclasses.dataclass
class DeviceStress:
    """Stress probability and mean gate bias over the stressed vectors, with the gate bias in every vector."""
    device: str
    probability: float
    vgs_v: float
    vectors: list
    biases_v: dict = dataclasses.field(default_factory=dict)


def vectors(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def vector_probability(vector, probability):
    """Pins are taken as independent, and p is the share of time a pin is low."""
    result = 1.0
    for pin, bit in vector.items():
        result *= (1.0 - probability[pin]) if bit else probability[pin]
    return result


def stress(kit, cell, view, netlist, profile):
    subcircuit = read_subcircuit(netlist, cell)
    devices = subcircuit.devices(kit.pmos)
    ports = set(subcircuit.ports)
    supplies = kit.deck_nodes(subcircuit.ports)
    outer = dict(zip(subcircuit.ports, supplies))

    def reference(node):
        return outer[node] if node in ports else f"xdut.{node}"

    supply_v = profile.stress_supply_v(kit.nominal_supply_v)
    inputs = view.inputs
    probability = {pin: profile.probability(cell, pin) for pin in inputs}
    cases = [{"name": index, "levels": {pin: supply_v * bit for pin, bit in vector.items()}, "bits": vector}
             for index, vector in enumerate(vectors(inputs))]
    typical = next(corner for corner in kit.corners if corner.typical)
    lines, shared = models.product_lines(kit, typical)
    models.check_netlist(kit, netlist, cell)
    text = spice.render("stress.sp.j2", cell=cell, models=lines, netlist=netlist.name,
                        temperature=profile.temperature_c, supply=supply_v, inputs=inputs, buses=[], ports=supplies,
                        vectors=cases,
                        devices=[{"name": device.name, "gate": reference(device.gate),
                                  "drain": reference(device.drain), "source": reference(device.source)}
                                 for device in devices])
    deck = spice.Deck(f"{cell} stress", text, kit, [netlist], shared, cell=cell, corners=[profile.name])
    values = spice.run_all([deck], stage="stress")[0]

    # Stressed while the gate is low against the higher of drain and source
    found = {}
    for device in devices:
        weight, field_sum, stressed, biases = 0.0, 0.0, [], {}
        for case in cases:
            key = f"{case['name']}_{device.name}".lower()
            try:
                gate, drain, source = (values[prefix + key] for prefix in "gds")
            except KeyError:
                raise spice.SpiceError(f"deck {cell} stress printed no bias for {device.name}") from None
            vgs = biases[case["name"]] = gate - max(drain, source)
            if vgs < -supply_v / 2:
                share = vector_probability(case["bits"], probability)
                weight += share
                field_sum += share * abs(vgs)
                stressed.append(case["name"])
        mean_vgs = -field_sum / weight if weight > 0 else math.nan
        found[device.name] = DeviceStress(device.name, min(weight, 1.0), mean_vgs, stressed, biases)
    return found
