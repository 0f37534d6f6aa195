# ----------------------------------------------------------------------
# mirror_fakes.py   Stand-in mirrors with known output curves
# ----------------------------------------------------------------------

from farpaircells.benches import cascmirror_deck
from farpaircells.cells import cascmirror


def cell(mirror, current):
    """The test cell's ports round a behavioural source.

    current is an expression in A of vout, the output voltage counted from
    the mirror's rail. The reference input holds the bench's current on a
    resistor to the rail, and vcas is left to the bench's bias diode.
    """
    rail = mirror.rail
    if rail == "vss":
        vout, source = "v(iout)", "BOUT iout vss"
    else:
        vout, source = "(v(vdd) - v(iout))", "BOUT vdd iout"
    return "\n".join([
        f".subckt {mirror.name} {' '.join(mirror.ports)}",
        f"RREF iref {rail} 1k",
        f"{source} I = {current.replace('vout', vout)}",
        f".ends {mirror.name}",
    ]) + "\n"


def ideal(mirror):
    return cascmirror_deck.ideal(mirror)


def netlist(currents, leave_out=()):
    """Every test cell; currents maps a cell's tag to its output expression."""
    return "".join(cell(mirror, currents[cascmirror_deck.tag(mirror)])
                   for mirror in cascmirror.SIZES
                   if cascmirror_deck.tag(mirror) not in leave_out)
