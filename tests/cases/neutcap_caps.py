# ----------------------------------------------------------------------
# neutcap_caps.py   Test cells with known capacitors for the bench
# ----------------------------------------------------------------------

from farpaircells.cells import neutcap


def cell(test, couplings):
    """The test cell as the extraction writes its devices, with given capacitors in fF.

    couplings maps pairs of ports, such as ("dp", "gn"), to a capacitance.
    """
    pair = test.pair
    lines = [f".subckt {test.name} dp dn gp gn tail vss"]
    for k in range(pair.nf):
        for name, drain, gate in (("P", "dp", "gp"), ("N", "dn", "gn")):
            lines.append(f"XM{name}{k} {drain} {gate} tail vss {pair.model} "
                         f"w={pair.finger:g}u l={pair.l:g}u ng=1 pre_layout=0")
    for number, ((first, second), femto) in enumerate(couplings.items()):
        lines.append(f"C{number} {first} {second} {femto:.6g}f")
    lines.append(f".ends {test.name}")
    return "\n".join(lines) + "\n"


def netlist(values, leave_out=()):
    """Every test cell of the bench; values maps a cell label to its couplings."""
    return "".join(cell(test, values[test.label]) for test in neutcap.SIZES
                   if test.label not in leave_out)
