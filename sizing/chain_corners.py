"""Corner headers for the sizing decks, written as signoff writes them."""
import os

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK}/sky130A/libs.tech/combined"

# name: process, vdd, temperature, resistor corner, capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_hot": ("ff", 1.98, 85, "low", "low"),
}

PARAMETER_NAMES = {"typical": "nom", "high": "high", "low": "low"}


def header(corner, mismatch=False, seed=1):
    process, vdd, temp, res, cap = CORNERS[corner]
    lines = [
        f"* {corner}: {process}, {vdd} V, {temp} C",
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{PARAMETER_NAMES[res]}.spice",
        f".include {KIT}/continuous/parameters_cap_{PARAMETER_NAMES[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}.spice",
        f".include {KIT}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def mos(name, drain, gate, source, body, kind, width, length):
    """One MOSFET with its junctions, a single finger with 0.29 um diffusion."""
    area = width * 0.29
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8 "
            f"W={width:g} L={length:g} as={area:.4g} ad={area:.4g} "
            f"ps={perimeter:.4g} pd={perimeter:.4g}")
