#!/usr/bin/env python3
"""Write the model header of one corner for the block decks run by make bench."""
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", 1.71, 105),
    "ff": ("ff", "low", "low", 1.89, -40),
}

# Passives' corners and their names in the kit's rescap files
RESCAP = {
    "nom": "typical",
    "high": "high",
    "low": "low",
}


def header(corner, vdd=None, temp=None, rescap=None):
    """Models of a corner; rescap puts resistors and capacitors at another corner than the transistors."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, corner_rescap, _, corner_vdd, corner_temp = CORNERS[corner]
    if rescap is None:
        rescap = corner_rescap
    if rescap not in RESCAP:
        raise ValueError(f"unknown passives' corner {rescap!r}; known: {', '.join(RESCAP)}")
    rescap_file = RESCAP[rescap]
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not os.path.isdir(root):
        raise FileNotFoundError(f"kit models not found under {root}")

    title = corner if rescap == corner_rescap else f"{corner} transistors, {rescap} resistors and capacitors"
    lines = [
        f"* {title}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = [f"parameters_fet_{process}", f"parameters_res_{rescap}", f"parameters_cap_{rescap}",
                  "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                  "models_capacitors"]
    lines += [f".include {root}/continuous/{name}.spice" for name in continuous]
    lines += [
        f".include {root}/corners/{process}.spice",
        f".include {root}/corners/{process}/specialized_cells.spice",
        f".include {root}/rescap/res_{rescap_file}__cap_{rescap_file}.spice",
        f".include {root}/rescap/res_{rescap_file}__cap_{rescap_file}__lin.spice",
        f".temp {corner_temp if temp is None else temp}",
        f".param vdd={corner_vdd if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 5, 6):
        sys.exit("usage: corner.py CORNER OUT [VDD TEMP [RESCAP]]")
    vdd = float(argv[3]) if len(argv) >= 5 else None
    temp = float(argv[4]) if len(argv) >= 5 else None
    rescap = argv[5] if len(argv) == 6 else None
    try:
        text = header(argv[1], vdd, temp, rescap)
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"corner.py: {error}")
    with open(argv[2], "w") as out:
        out.write(text)


if __name__ == "__main__":
    main(sys.argv)
