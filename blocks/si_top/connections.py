"""The ports of si_top, and the nets on each pin of the blocks that it places."""

PORTS = [("iin", "ipin"), ("iin_basic", "ipin"), ("ibias", "ipin"), ("ibias_basic", "ipin"), ("phi1", "ipin"), ("sel0", "ipin"),
         ("sel1", "ipin"), ("sel2", "ipin"), ("sel3", "ipin"), ("in2", "ipin"), ("in3", "ipin"), ("test", "opin"), ("vdd", "iopin"),
         ("vss", "iopin")]
RAILS = ("vss", "vdd")

# The compensated cell's output on channel 0, the basic cell's on channel 1, and two spare channels
INSTANCES = [
    ("sicell", "X1", {"iin": "iin", "iout": "in0", "ibias": "ibias", "phi1": "phi1", "vdd": "vdd", "vss": "vss"}),
    ("sicell_basic", "X2", {"iin": "iin_basic", "iout": "in1", "ibias": "ibias_basic", "phi1": "phi1", "vdd": "vdd", "vss": "vss"}),
    ("amux4", "X3", {"in0": "in0", "in1": "in1", "in2": "in2", "in3": "in3", "out": "test",
                     **{f"sel{k}": f"sel{k}" for k in range(4)}, "vdd": "vdd", "vss": "vss"}),
]
