#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_dac.py : writes ennlux_dac.spice, the unit-array trim DAC
# ---------------------------------------------------------------------------
import sys

BITS = 6
# a dummy row above and below the 4 x 16 array, one dummy at each row end
DUMMIES = 2 * 18 + 4 * 2

UNIT = "sky130_fd_pr__nfet_01v8 w=1    l=5    ad=0.29 as=0.29 pd=2.58 ps=2.58"
SHIFT = "sky130_fd_pr__nfet_01v8 w=1.3  l=5    ad=0.377 as=0.377 pd=3.18 ps=3.18"


def switch(width):
    area = 0.29 * width
    return (f"sky130_fd_pr__nfet_01v8 w={width:<4g} l=0.15 "
            f"ad={area:.3g} as={area:.3g} pd={2 * (width + 0.29):.3g} ps={2 * (width + 0.29):.3g}")


def main(path):
    lines = [
        "* ---------------------------------------------------------------------------",
        "* ennlux_dac.spice : 6-bit trim DAC, written by gen_dac.py",
        "* ---------------------------------------------------------------------------",
        "* Unit sources of 1 uA (W/L = 1/5 against the 4/1 reference) are separate",
        "* instances so that each draws its own mismatch. Bit k steers 2^k units to",
        "* ioutp when dk is high, so a higher code pulls the positive side down.",
        "* The outputs go to taps of the buffer's loads, so that the correction",
        "* passes through the stages' gain as the offset does.",
        "*",
        "* The drivers run on dvdd/dvss; their p-substrate, like every unit's and",
        "* switch's body, is avss.",
        "*",
        "* One more source of about 1.44 units is steered to ioutn while done is low",
        "* and to avdd after it. It lifts the output by 0.72 LSB during the search: half",
        "* an LSB, so the search rounds to the nearest code instead of truncating,",
        "* and 0.22 LSB against the bias of the three-comparison rule, which keeps",
        "* a bit only when all three read high and so decides 0.82 sigma above the",
        "* trip point (channel noise about 0.27 LSB rms at the comparator).",
        "",
        ".subckt ennlux_dac avdd avss dvdd dvss d0 d1 d2 d3 d4 d5 done ioutp ioutn vbn",
    ]

    lines += ["", "* bit drivers"]
    for bit in range(BITS):
        lines.append(f"xinvn{bit}  d{bit}   dvss avss dvdd dvdd nb{bit} sky130_fd_sc_hd__inv_1")
        lines.append(f"xinvp{bit}  nb{bit}  dvss avss dvdd dvdd pb{bit} sky130_fd_sc_hd__inv_1")
    lines.append("xinvnh  done  dvss avss dvdd dvdd nbh sky130_fd_sc_hd__inv_1")
    lines.append("xinvph  nbh   dvss avss dvdd dvdd pbh sky130_fd_sc_hd__inv_1")

    lines += ["", "* steering switches, sized with the group current"]
    for bit in range(BITS):
        width = 0.42 * 2 ** (bit // 2)
        lines.append(f"xswp{bit}   ioutp pb{bit} unit{bit} avss {switch(width)}")
        lines.append(f"xswn{bit}   ioutn nb{bit} unit{bit} avss {switch(width)}")
    lines.append(f"xswhn   ioutn nbh  unith avss {switch(0.42)}")
    lines.append(f"xswhd   avdd  pbh  unith avss {switch(0.42)}")

    lines += ["", "* unit sources, 1 uA each"]
    for bit in range(BITS):
        for index in range(2 ** bit):
            lines.append(f"xu{bit}_{index:<3d} unit{bit} vbn avss avss {UNIT}")
    lines += ["", "* search shift, 0.72 LSB; 1.3 um wide because a 1 um unit loses width at its edges"]
    lines.append(f"xuh     unith vbn avss avss {SHIFT}")

    # The shift source is drawn apart from the array, so the slot that
    # mirrors bit 0 holds a unit with its gate on the row's vbn bar.
    lines += ["", "* unit in the slot mirrored from bit 0"]
    lines.append(f"xdumh    avss  vbn avss avss {UNIT}")

    lines += ["", "* dummies around the array"]
    for index in range(DUMMIES):
        lines.append(f"xdum{index:<4d} avss  avss avss avss {UNIT}")
    lines.append(".ends ennlux_dac")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/ennlux_dac.spice")
