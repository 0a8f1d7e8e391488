"""The analog levels a deck includes, and the ring's node names.

signoff's netlist holds the listed cells. Once the ring core is drawn it is
one of them, extracted flat: its nets take the schematic's hierarchical names
with "_" for "/" (xring.s1p becomes xring_s1p), and the ring, delay cell and
replica subcircuits are not in it. A deck therefore includes from analog/ only
the levels, and the leaves below them, that the netlist does not define, and
probes the ring's stage nodes by the name that its netlist gives them.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"

# What each level instantiates, where the netlist may lack it.
NEEDS = {
    "pll_analog": (),
    "dco": ("ring_core",),
    "ring_core": ("ring", "replica_cell", "replica_amp"),
    "ring": ("delay_cell",),
    "delay_cell": ("tail_unit",),
    "replica_cell": ("tail_unit",),
}

SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


def defined(paths):
    """Lower-case names of the subcircuits that the files define."""
    names = set()
    for path in paths:
        names.update(name.lower() for name in SUBCKT.findall(Path(path).read_text()))
    return names


def files(levels, have):
    """analog/ files for levels and what they need, each after its needs,
    leaving out every subcircuit in have."""
    order = []

    def visit(level):
        if level in have or level in order:
            return
        for need in NEEDS.get(level, ()):
            visit(need)
        order.append(level)

    for level in levels:
        visit(level)
    return [ANALOG / f"{level}.sp" for level in order]


def flat_core(have):
    """True where the netlist holds the extracted ring core: ring_core without
    the ring level it is drawn from."""
    return "ring_core" in have and "ring" not in have


def ring_node(node, have, core="xdco.xcore."):
    """A stage node of the ring (s1p to s3n) inside the core instance core."""
    return f"{core}xring{'_' if flat_core(have) else '.'}{node}"


def schematic_leaves(netlist, names):
    """.include lines for the schematic leaves in names, and those they hold,
    that the netlist lacks: decks that take one cell alone, held at its bias
    points, take the cell's schematic once the core is drawn."""
    return [f".include {path}" for path in files(names, defined([netlist]))]
