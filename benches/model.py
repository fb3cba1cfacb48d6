"""Linearity and jitter of the fine range from the numpy model, fed by this corner's and sample's block runs."""

import sys
from pathlib import Path

import blocks
from blocks import FigureError, tdc


def figures_of(converter):
    found = tdc.linearity(converter)
    return {
        "dnl_lsb": found["dnl_lsb"],
        "missing_codes": found["missing_codes"],
        "inl_lsb": found["inl_lsb"],
        "jitter_lsb": converter.jitter / found["lsb_fit"],
        "lsb_ps": found["lsb_fit"] * 1e12,
    }


def main():
    try:
        settings = blocks.signoff_settings()
        folder = Path(settings["dir"])
        converter = blocks.run_blocks(folder, settings["header"], settings["netlist"])
        tdc.save(converter, folder / "converter.json")
        found = figures_of(converter)
    except (FigureError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
