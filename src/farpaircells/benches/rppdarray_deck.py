# ----------------------------------------------------------------------
# rppdarray_deck.py   Writes the rppd array resistance deck
# ----------------------------------------------------------------------

from ..cells import rppdarray

DRIVE = 0.1                 # V across each resistor
OPEN = 1e-15                # A added to every read current

HEAD = f"""\
* rppdarray characterisation: DC resistance of each matched resistor
*----------------------------------------------------------------------
* Written by farpaircells.benches.rppdarray_deck from the test cells of
* farpaircells.cells.rppdarray (make benches). Edit the generator.
*
* Each resistor of a test cell has {DRIVE:g} V across it, from its first port
* to its second, which sits on a 0 V source that reads the current. The
* other resistor is driven the same way and vss is ground. Next to each
* cell, the same strings of the kit's rppd are written out as plain
* instances, which signoff leaves alone, so they give the resistance that
* the cell's subcircuit states at the corner being run. err is the larger
* distance of a and b from that reference, mm is a over b as a signed
* difference over their mean, and dev is their mean over the typical
* value stated in the cell's subcircuit. All three are in percent.
"""


def instance(test):
    tag = test.label
    name = tag.upper()
    ports = [port for port in test.ports if port != "vss"]
    lines = [f"X{name} {' '.join(f'{tag}_{port}' for port in ports)} 0 {test.name}"]
    for port in ports:
        level = DRIVE if port.endswith("1") else 0
        lines.append(f"V{name}{port.upper()} {tag}_{port} 0 {level:g}")
    return lines


def reference(test):
    """The cell's strings of one resistor, from the kit's rppd directly."""
    tag = test.label
    name = tag.upper()
    size = f"w={test.w:g}u l={test.l:g}u b=0"
    lines = []
    for string in range(test.parallel):
        nodes = ([f"{tag}_ref1"]
                 + [f"{tag}_ref_{string + 1}_{step}" for step in range(1, test.series)]
                 + [f"{tag}_ref2"])
        for step in range(test.series):
            number = string * test.series + step + 1
            lines.append(f"X{name}REF{number} {nodes[step]} {nodes[step + 1]} 0 rppd {size}")
    lines.append(f"V{name}REF1 {tag}_ref1 0 {DRIVE:g}")
    lines.append(f"V{name}REF2 {tag}_ref2 0 0")
    return lines


def measures(test):
    """Control lines that print the figures of one test cell."""
    tag = test.label
    stated = test.stated()
    # An open string carries no current. OPEN keeps its division finite,
    # so it prints a failing resistance instead of voiding the run.
    return [
        f"let r_a_{tag} = {DRIVE:g} / (abs(i(v{tag}a2)) + {OPEN:g})",
        f"let r_b_{tag} = {DRIVE:g} / (abs(i(v{tag}b2)) + {OPEN:g})",
        f"let r_ref_{tag} = {DRIVE:g} / (abs(i(v{tag}ref2)) + {OPEN:g})",
        f"let e_a_{tag} = abs(r_a_{tag} / r_ref_{tag} - 1)",
        f"let e_b_{tag} = abs(r_b_{tag} / r_ref_{tag} - 1)",
        f"let err_{tag} = 50 * (e_a_{tag} + e_b_{tag} + abs(e_a_{tag} - e_b_{tag}))",
        f"let mm_{tag} = 200 * (r_a_{tag} - r_b_{tag}) / (r_a_{tag} + r_b_{tag})",
        f"let dev_{tag} = 100 * ((r_a_{tag} + r_b_{tag}) / 2 / {stated:.4f} - 1)",
        f"print r_a_{tag} r_b_{tag} r_ref_{tag}",
        f"print err_{tag} mm_{tag} dev_{tag}",
    ]


def deck(tests=None):
    tests = tests or rppdarray.SIZES
    lines = [HEAD]
    for test in tests:
        lines.append(f"* {test.name}: {test.series} in series, {test.parallel} in parallel, "
                     f"{test.stated():.4f} ohm stated")
        lines += instance(test)
        lines += reference(test)
        lines.append("")
    lines += [".control", "set num_threads=1", "op"]
    for test in tests:
        lines += measures(test)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

