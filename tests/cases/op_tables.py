# ----------------------------------------------------------------------
# op_tables.py   Operating-point tables in the form ngspice shows them
# ----------------------------------------------------------------------

WIDTH = 21
PARAMETERS = ("ids", "vds", "vdss", "gm")


def cut(text):
    return text[:WIDTH]


def block(devices, columns=3):
    """One PSP103 block of `show n : ids vds vdss gm`, three devices a row."""
    lines = [" PSP103VA: A simulator independent device loaded with OSDI"]
    names = list(devices)
    for start in range(0, len(names), columns):
        group = names[start:start + columns]
        lines.append("     device " + " ".join(f"{cut('n.' + name + '.nsg13_lv_nmos'):>{WIDTH}}"
                                             for name in group))
        lines.append("      model " + " ".join(f"{cut(name + ':sg13g2_lv_nmos_psp'):>{WIDTH}}"
                                             for name in group))
        for parameter in PARAMETERS:
            values = " ".join(f"{devices[name][parameter]:>{WIDTH}.6g}" for name in group)
            lines.append(f"{parameter:>11} {values}")
        lines.append("")
    return "\n".join(lines) + "\n"


def resistors(names):
    """The block that `show n` prints for the kit's rppd, with no values."""
    lines = [" r3_cmc: A simulator independent device loaded with OSDI",
             "     device " + " ".join(f"{'n.' + name + '.nr1':>{WIDTH}}" for name in names),
             "      model " + " ".join(f"{name + ':res_rppd':>{WIDTH}}" for name in names)]
    for parameter in PARAMETERS:
        lines.append(f"{parameter:>11} " + " ".join(f"{'?????????':>{WIDTH}}" for _ in names))
    return "\n".join(lines) + "\n\n"


def device(ids, vds, vdss, gm=1e-3):
    return {"ids": ids, "vds": vds, "vdss": vdss, "gm": gm}


def nodes(volts):
    return "".join(f"{name} = {value:.6e}\n" for name, value in volts.items())
