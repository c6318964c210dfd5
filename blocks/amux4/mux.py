"""The devices of the 4:1 transmission-gate mux, as the switch and MOS primitives draw them."""

from dataclasses import dataclass

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
CHANNELS = 4
PORTS = [f"in{k}" for k in range(CHANNELS)] + ["out"] + [f"sel{k}" for k in range(CHANNELS)] + ["vdd", "vss"]

# Both devices of a gate have one width, as in the switch primitive's transmission gate. At 4 um
# the cells' 10 uA output drops a few tens of mV across a gate at mid-supply, where it is weakest.
GATE = {"w": 4.0, "l": 0.13}
# Two fingers each, so that the source bus is wide enough for a via stack beside the gate's
INVERTER = {"nmos": {"w": 1.0, "l": 0.13, "fingers": 2}, "pmos": {"w": 2.0, "l": 0.13, "fingers": 2}}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    fingers: int = 1

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def w(self):
        return f"{self.w_um:g}u"

    @property
    def l(self):
        return f"{self.l_um:g}u"

    @property
    def ng(self):
        return str(self.fingers)


def complement(k):
    return f"sel{k}b"


def gate(k):
    """Transmission gate k, from in_k to out, closed while sel_k is high."""
    return (Device(f"MN{k}", f"in{k}", f"sel{k}", "out", "vss", NMOS, GATE["w"], GATE["l"]),
            Device(f"MP{k}", f"in{k}", complement(k), "out", "vdd", PMOS, GATE["w"], GATE["l"]))


def inverter(k):
    n, p = INVERTER["nmos"], INVERTER["pmos"]
    return (Device(f"MIN{k}", complement(k), f"sel{k}", "vss", "vss", NMOS, n["w"], n["l"], n["fingers"]),
            Device(f"MIP{k}", complement(k), f"sel{k}", "vdd", "vdd", PMOS, p["w"], p["l"], p["fingers"]))


def devices():
    return [d for k in range(CHANNELS) for d in gate(k) + inverter(k)]
