# ----------------------------------------------------------------------
# cascmirror_deck.py   Writes the cascode mirror characterisation deck
# ----------------------------------------------------------------------

from ..cells import cascmirror

VNOM = 0.6              # nominal output voltage, V
IUNIT = {"n": 25e-6, "p": 10e-6}   # reference current of one unit, A
BIAS_SHARE = 6          # reference width over the cascode bias diode's width
WINDOW = 1.0            # ratio window of the headroom figure, %
STEP = 0.005            # headroom sweep step, V
DEAD = 1e-15            # A or S added where a dead output would divide by zero

HEAD = f"""\
* cascmirror characterisation: ratio, output resistance and headroom
*----------------------------------------------------------------------
* Written by farpaircells.benches.cascmirror_deck from the test cells of
* farpaircells.cells.cascmirror (make benches). Edit the generator.
*
* Each mirror takes a current per reference unit, {IUNIT["n"] * 1e6:g} uA for nmos from a
* source on vdd and {IUNIT["p"] * 1e6:g} uA for pmos into a source to ground. Its cascode gate
* sits on a diode of 1/{BIAS_SHARE} of the reference width that carries the same
* current, as the bias reference will drive it. Every output hangs on one
* source for each flavour through a zero-volt ammeter, and its voltage is
* counted from the mirror's own rail (ground for nmos, vdd for pmos). The
* ratio error and the output resistance are read at the nominal output
* voltage. A sweep of that source from 0 V up to the nominal voltage gives
* the least output voltage from which the output current stays within
* {WINDOW:g} % of its value at the nominal voltage.

.param vnom={VNOM:g}

VDD   vdd 0 {{vdd}}
VOUTN outn 0 {{vnom}} ac 1
VOUTP vdd outp {{vnom}} ac 1
"""


def tag(mirror):
    return mirror.name.split("_")[1]


def flavour(mirror):
    return "n" if mirror.rail == "vss" else "p"


def instance(mirror):
    t = tag(mirror)
    current = f"{IUNIT[flavour(mirror)] * mirror.units * 1e6:g}u"
    bias_w = mirror.unit_w * mirror.units / BIAS_SHARE
    size = f"w={bias_w:.4g}u l={mirror.l:g}u ng=1"
    lines = [f"* {mirror.name}: 1:{mirror.ratio}, {mirror.units} reference unit(s)"]
    if flavour(mirror) == "n":
        lines += [
            f"XC{t} r{t} o{t} b{t} 0 {mirror.name}",
            f"IR{t} vdd r{t} {current}",
            f"XB{t} b{t} b{t} 0 0 {mirror.model} {size}",
            f"IB{t} vdd b{t} {current}",
            f"VM{t} outn o{t} 0",
        ]
    else:
        lines += [
            f"XC{t} r{t} o{t} b{t} vdd {mirror.name}",
            f"IR{t} r{t} 0 {current}",
            f"XB{t} b{t} b{t} vdd vdd {mirror.model} {size}",
            f"IB{t} b{t} 0 {current}",
            f"VM{t} o{t} outp 0",
        ]
    return lines + [""]


def ideal(mirror):
    """Output current of an exact 1:N copy, A."""
    return IUNIT[flavour(mirror)] * mirror.outputs


def headroom(mirror):
    """Control lines that find the least output voltage inside the window.

    The sweep ends at the nominal voltage, so its last point is the
    reference and the scan runs down from there. A dead output has no
    reference current and prints the nominal voltage, which fails.
    """
    t = tag(mirror)
    return [
        "let k = length(v) - 1",
        f"let e = abs(i(vm{t}) / (i(vm{t})[k] + {DEAD:g}) - 1) * 100",
        f"let vmin_{t} = v[k]",
        f"if e[k] <= {WINDOW:g}",
        "  while k > 0",
        f"    if e[k - 1] > {WINDOW:g}",
        "      break",
        "    end",
        "    let k = k - 1",
        "  end",
        f"  let vmin_{t} = v[0]",
        "  if k > 0",
        f"    let vmin_{t} = v[k - 1] + (e[k - 1] - {WINDOW:g}) / (e[k - 1] - e[k]) * (v[k] - v[k - 1])",
        "  end",
        "end",
        f"print vmin_{t}",
    ]


def deck(mirrors=None):
    mirrors = mirrors or cascmirror.SIZES
    lines = [HEAD]
    for mirror in mirrors:
        lines += instance(mirror)

    lines += [".control", "set num_threads=1", "", "* ratio at the nominal output", "op"]
    for mirror in mirrors:
        t = tag(mirror)
        lines += [f"let ratio_{t} = i(vm{t}) / {ideal(mirror):g}",
                  f"let err_{t} = abs(ratio_{t} - 1) * 100",
                  f"print ratio_{t} err_{t}"]

    lines += ["", "* output resistance at the nominal output, kohm",
              "ac lin 1 1k 1k"]
    for mirror in mirrors:
        t = tag(mirror)
        lines += [f"let rout_{t} = 1 / (abs(real(i(vm{t}))) + {DEAD:g}) / 1e3", f"print rout_{t}"]

    for kind, source, voltage in (("n", "VOUTN", "v(outn)"), ("p", "VOUTP", "v(vdd) - v(outp)")):
        group = [mirror for mirror in mirrors if flavour(mirror) == kind]
        if not group:
            continue
        lines += ["", f"* least output voltage inside the window, {kind}mos",
                  f"dc {source} 0 {VNOM:g} {STEP:g}", f"let v = {voltage}"]
        for mirror in group:
            lines += headroom(mirror)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"

