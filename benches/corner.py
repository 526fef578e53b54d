#!/usr/bin/env python3
"""Model header for a corner, for decks run outside signoff."""
import sys

COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"

CORNERS = {
    "tt": dict(process="tt", rescap="typical", vdd=1.8, temp=27, vreg=1.5, fref=80e6),
    "ss": dict(process="ss", rescap="high", vdd=1.71, temp=125, vreg=1.425, fref=81.8e6),
    "ff": dict(process="ff", rescap="low", vdd=1.89, temp=-40, vreg=1.575, fref=78.2e6),
    "sc": dict(process="ss", rescap="low", vdd=1.71, temp=-40, vreg=1.425, fref=78.2e6),
    "fh": dict(process="ff", rescap="high", vdd=1.71, temp=125, vreg=1.575, fref=81.8e6),
}

# passives against transistors, run once outside CI and never by signoff. vreg follows VDD's 5 % and fref
# follows the passives, because the MIM bank sets the tank, so each crossing asks the oscillator for the end of
# the range it reaches least easily
CROSSINGS = {
    "ss_rc_low": dict(process="ss", rescap="low", vdd=1.71, temp=125, vreg=1.425, fref=78.2e6),
    "ff_rc_high": dict(process="ff", rescap="high", vdd=1.89, temp=-40, vreg=1.575, fref=81.8e6),
}


def header(name, pdk_root):
    corner = {**CORNERS, **CROSSINGS}[name]
    combined = COMBINED.replace("$PDK_ROOT", pdk_root)
    process = corner["process"]
    rescap = corner["rescap"]
    rc = "nom" if rescap == "typical" else rescap
    lines = [f"* {name}"]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"continuous/parameters_fet_{process}.spice",
                 f"continuous/parameters_res_{rc}.spice",
                 f"continuous/parameters_cap_{rc}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/res_{rescap}__cap_{rescap}.spice",
                 f"rescap/res_{rescap}__cap_{rescap}__lin.spice"):
        lines.append(f".include {combined}/{part}")
    lines.append(f".temp {corner['temp']}")
    for key in ("vdd", "vreg", "fref"):
        lines.append(f".param {key}={corner[key]}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import os
    names = [*CORNERS, *CROSSINGS]
    if len(sys.argv) != 2 or sys.argv[1] not in names:
        sys.exit(f"usage: corner.py {{{','.join(names)}}}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("corner.py: PDK_ROOT is not set")
    sys.stdout.write(header(sys.argv[1], root))
