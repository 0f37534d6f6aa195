# ----------------------------------------------------------------------
# neutcap_deck.py   Writes the neutcap transcapacitance deck
# ----------------------------------------------------------------------

from ..cells import neutcap

FREQUENCY = 1e9

HEAD = """\
* neutcap characterisation: transcapacitance at 1 GHz
*----------------------------------------------------------------------
* Written by farpaircells.benches.neutcap_deck from the test cells of
* farpaircells.cells.neutcap (make benches). Edit the generator.
*
* Every port of a test cell sits on a DC source, so each port is an AC
* ground, and one drain source carries 1 V of AC. The current into a gate
* source over j omega is the capacitance from that drain to that gate.
* The pair carries 20 uA per um of each device from a tail source that a
* large capacitor grounds at 1 GHz, the drains sit 0.36 V under the
* supply and the gates at 0.7 V. The extraction writes every finger of
* the pair as a device of its own, with pre_layout=0, which drops the
* model's own estimate of the wiring. One lone finger written the same
* way, at the same bias and times the finger count, gives the device's
* own Cgd. It is taken from the drain to own-gate capacitance to leave
* the coupling of the wiring and the capacitor.

.param vcm=0.7 vload=0.36 idens=20u
"""


def instance(prefix, test, driven):
    nodes = {port: f"{prefix}{port}" for port in ("dp", "dn", "gp", "gn")}
    tail = f"{prefix}t"
    name = prefix.upper()
    lines = [f"X{name} {nodes['dp']} {nodes['dn']} {nodes['gp']} {nodes['gn']} {tail} 0 {test.name}"]
    for port in ("dp", "dn"):
        drive = " ac 1" if port == driven else ""
        lines.append(f"V{name}{port.upper()} {nodes[port]} 0 {{vdd-vload}}{drive}")
    for port in ("gp", "gn"):
        lines.append(f"V{name}{port.upper()} {nodes[port]} 0 {{vcm}}")
    lines.append(f"I{name}T {tail} 0 {{2*idens*{test.pair.w:g}}}")
    lines.append(f"C{name}T {tail} 0 1u")
    return lines


def finger(pair):
    return (pair.model, pair.finger, pair.l)


def reference(prefix, pair):
    """One finger of the pair's device, written as the extraction writes it."""
    name = prefix.upper()
    return [
        f"X{name} {prefix}d {prefix}g {prefix}s 0 {pair.model} w={pair.finger:g}u l={pair.l:g}u ng=1 pre_layout=0",
        f"V{name}D {prefix}d 0 {{vdd-vload}} ac 1",
        f"V{name}G {prefix}g 0 {{vcm}}",
        f"I{name}S {prefix}s 0 {{idens*{pair.finger:g}}}",
        f"C{name}S {prefix}s 0 1u",
    ]


def measures(test, reference_prefix):
    """Control lines that print the figures of one test cell."""
    tag = test.label
    stated = test.cap.stated()
    area = test.cap.area()

    def c(source):
        return f"imag(i({source})) / omega * 1e15"

    return [
        f"let cw_p_{tag} = {c(f'vp{tag}gn')}",
        f"let cw_n_{tag} = {c(f'vn{tag}gp')}",
        f"let cgd_{tag} = {test.pair.nf} * {c(f'v{reference_prefix}g')}",
        f"let own_p_{tag} = {c(f'vp{tag}gp')} - cgd_{tag}",
        f"let own_n_{tag} = {c(f'vn{tag}gn')} - cgd_{tag}",
        f"let own_{tag} = (own_p_{tag} + own_n_{tag} + abs(own_p_{tag} - own_n_{tag})) / 2",
        f"let mm_{tag} = 200 * abs(cw_p_{tag} - cw_n_{tag}) / (cw_p_{tag} + cw_n_{tag})",
        f"let e_p_{tag} = abs(cw_p_{tag} / {stated:.4f} - 1)",
        f"let e_n_{tag} = abs(cw_n_{tag} / {stated:.4f} - 1)",
        f"let err_{tag} = 50 * (e_p_{tag} + e_n_{tag} + abs(e_p_{tag} - e_n_{tag}))",
        f"let cpa_{tag} = (cw_p_{tag} + cw_n_{tag}) / 2 / {area:.4f}",
        f"print cw_p_{tag} cw_n_{tag} mm_{tag} err_{tag}",
        f"print cgd_{tag} own_p_{tag} own_n_{tag} own_{tag} cpa_{tag}",
    ]


CONTROL = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
           f"let omega = 2 * pi * {FREQUENCY:g}"]


def both_drives(test, write):
    """A cell's two instances, one with each drain driven."""
    return [f"* {test.name}: {test.cap.name}, {test.cap.stated():.4f} fF stated, "
            f"{test.cap.area():.4f} um2 each",
            *write(f"p{test.label}", test, "dp"),
            *write(f"n{test.label}", test, "dn"),
            ""]


def deck(tests=None):
    tests = tests or neutcap.SIZES
    lines = [HEAD]
    for test in tests:
        lines += both_drives(test, instance)

    # one lone finger for each kind of finger among the pairs
    references = {}
    for test in tests:
        if finger(test.pair) not in references:
            prefix = f"ref{len(references) + 1}"
            references[finger(test.pair)] = prefix
            model, width, length = finger(test.pair)
            lines.append(f"* lone finger of {model}, w={width:g}u l={length:g}u")
            lines += reference(prefix, test.pair)
            lines.append("")

    lines += CONTROL
    for test in tests:
        lines += measures(test, references[finger(test.pair)])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Screen deck
# ----------------------------------------------------------------------

SCREEN_HEAD = """\
* neutcap screen: transcapacitance of the L9 cells at 1 GHz
*----------------------------------------------------------------------
* Written by farpaircells.benches.neutcap_deck from the screen cells of
* farpaircells.cells.neutcap (make benches). Edit the generator.
*
* The bench of the capacitor's test cells, with no pair: every comb port
* sits on a DC source, so each is an AC ground, and one drain source
* carries 1 V of AC. The current into a gate source over j omega is the
* capacitance from that drain to that gate. The fixture nmos is grounded.
"""


def screen_instance(prefix, test, driven):
    name = prefix.upper()
    lines = [f"X{name} {' '.join(prefix + port for port in neutcap.PORTS)} 0 0 0 0 {test.name}"]
    for port in neutcap.PORTS:
        drive = " ac 1" if port == driven else ""
        lines.append(f"V{name}{port.upper()} {prefix}{port} 0 0{drive}")
    return lines


def screen_measures(test):
    """Wanted (cw) and own-gate (own) capacitance of each comb in fF, and their mismatch."""
    tag = test.label

    def c(source):
        return f"imag(i({source})) / omega * 1e15"

    return [
        f"let cw_p_{tag} = {c(f'vp{tag}gn')}",
        f"let cw_n_{tag} = {c(f'vn{tag}gp')}",
        f"let own_p_{tag} = {c(f'vp{tag}gp')}",
        f"let own_n_{tag} = {c(f'vn{tag}gn')}",
        f"let mm_{tag} = 200 * abs(cw_p_{tag} - cw_n_{tag}) / (cw_p_{tag} + cw_n_{tag})",
        f"print cw_p_{tag} cw_n_{tag} mm_{tag} own_p_{tag} own_n_{tag}",
    ]


def screen_deck(tests=None):
    tests = tests or neutcap.SCREEN
    lines = [SCREEN_HEAD]
    for test in tests:
        lines += both_drives(test, screen_instance)
    lines += CONTROL
    for test in tests:
        lines += screen_measures(test)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
