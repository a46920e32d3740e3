#!/usr/bin/env python3
"""Write ip/mustep_cout.spice, the 100 pF output capacitor as 30 x 30 um MIM units."""

from pathlib import Path

TARGET_F = 100e-12
SIDE_UM = 30.0

# sky130 cap_mim_m3_1 at typical: C = ca * (w + dw) * (l + dw)
AREA_F_PER_UM2 = 2e-15
EDGE_GROWTH_UM = 0.15


def unit_capacitance(side_um):
    return AREA_F_PER_UM2 * (side_um + EDGE_GROWTH_UM) ** 2


def netlist(units):
    unit_pf = unit_capacitance(SIDE_UM) * 1e12
    lines = [
        "* Written by ip/gen_cout.py; edit the script, not this file",
        ".subckt mustep_cout vout vss",
        "",
        f"* {units} units of {unit_pf:.3f} pF: {units * unit_pf:.1f} pF at typical",
    ]
    for index in range(1, units + 1):
        lines.append(
            f"XC{index} vout vss sky130_fd_pr__cap_mim_m3_1 w={SIDE_UM:g} l={SIDE_UM:g}"
        )
    lines += ["", ".ends mustep_cout", ""]
    return "\n".join(lines)


def main():
    units = round(TARGET_F / unit_capacitance(SIDE_UM))
    path = Path(__file__).with_name("mustep_cout.spice")
    path.write_text(netlist(units))


if __name__ == "__main__":
    main()
