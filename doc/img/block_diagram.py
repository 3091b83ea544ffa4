# =============================================================================
# block_diagram.py  DONAR block diagram for the datasheet
# =============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

# x, y, width, height, label
BLOCKS = [
    (1.0, 7.6, 13.0, 1.0, "donar_ctrl  (ref_clk, fb_clk)"),
    (1.4, 4.6, 1.8, 1.2, "donar_pfd"),
    (4.2, 4.6, 1.8, 1.2, "donar_cp"),
    (4.2, 2.6, 1.8, 1.0, "donar_lpf\nR, C1, C2"),
    (7.2, 4.4, 2.6, 1.6, "donar_osc\nring, DAC, V2I"),
    (10.8, 5.3, 2.0, 0.8, "donar_outbuf"),
    (10.8, 4.2, 2.0, 0.8, "donar_outbuf"),
    (10.8, 2.6, 2.0, 0.9, "donar_div  /N"),
    (7.2, 2.4, 2.6, 1.0, "donar_vmon"),
    (1.0, 0.3, 13.0, 0.8, "donar_bias: tail, buffer, pump and window currents, vmid, vdd/3 and 2 vdd/3"),
]

# polyline, label, label position; the last segment carries the arrow head
NETS = [
    ([(-0.2, 5.4), (1.4, 5.4)], "ref_in", (0.3, 5.55)),
    ([(0.2, 5.4), (0.2, 7.6)], "ref_clk", (-0.25, 6.2)),
    ([(3.2, 5.2), (4.2, 5.2)], "up, dn", (3.35, 5.35)),
    ([(6.0, 5.4), (7.2, 5.4)], "vctrl", (6.3, 5.55)),
    ([(5.1, 4.6), (5.1, 3.6)], "vctrl, c1", (5.2, 4.0)),
    ([(7.2, 4.8), (6.0, 4.8)], "iref", (6.35, 4.55)),
    ([(6.6, 5.4), (6.6, 2.9), (7.2, 2.9)], "", None),
    ([(9.8, 5.7), (10.8, 5.7)], "outp, outn", (10.45, 6.2)),
    ([(9.8, 4.6), (10.8, 4.6)], "", None),
    ([(12.8, 5.7), (14.6, 5.7)], "clk_out", (13.5, 5.85)),
    ([(11.8, 4.2), (11.8, 3.5)], "", None),
    ([(11.8, 2.6), (11.8, 1.7), (0.8, 1.7), (0.8, 5.0), (1.4, 5.0)], "fb", (6.3, 1.8)),
    ([(0.8, 5.0), (0.8, 7.6)], "fb_clk", (0.35, 6.2)),
    ([(9.8, 2.9), (10.3, 2.9), (10.3, 7.6)], "vlo, vhi", (10.4, 6.9)),
    ([(2.3, 7.6), (2.3, 5.8)], "pfd_clr", (1.55, 6.9)),
    ([(2.9, 5.8), (2.9, 7.6)], "perr", (3.0, 6.9)),
    ([(5.1, 7.6), (5.1, 5.8)], "icp, hold", (5.2, 6.9)),
    ([(8.5, 7.6), (8.5, 6.0)], "band, en", (8.6, 6.9)),
    ([(13.3, 7.6), (13.3, 3.05), (12.8, 3.05)], "p, div_rst", (13.4, 6.9)),

    # bias currents, vmid and the window references
    ([(13.8, 7.6), (13.8, 1.1)], "en", (13.9, 2.0)),
    ([(3.9, 1.1), (3.9, 4.8), (4.2, 4.8)], "ibcp, vmid", (3.0, 2.2)),
    ([(7.0, 1.1), (7.0, 4.5), (7.2, 4.5)], "ibosc, vmid", (6.05, 1.25)),
    ([(8.5, 1.1), (8.5, 2.4)], "ibvmon,\nvreflo, vrefhi", (8.6, 1.5)),
    ([(10.55, 1.1), (10.55, 4.4), (10.8, 4.4)], "", None),
    ([(10.55, 4.4), (10.55, 5.45), (10.8, 5.45)], "ibbuf1, ibbuf2", (10.6, 1.25)),
]


def draw(target):
    figure, axis = plt.subplots(figsize=(9.0, 5.4))
    for x, y, width, height, label in BLOCKS:
        axis.add_patch(Rectangle((x, y), width, height, facecolor="#e8eef6", edgecolor="black",
                                 lw=1.2))
        axis.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8)

    for points, label, where in NETS:
        for start, end in zip(points[:-2], points[1:-1]):
            axis.plot([start[0], end[0]], [start[1], end[1]], color="black", lw=1.0)
        axis.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>",
                                       mutation_scale=10, lw=1.0, color="black"))
        if label:
            axis.text(*where, label, fontsize=7, rotation=90 if label in ("ref_clk", "fb_clk") else 0)

    axis.text(14.1, 8.1, "mode, registers\nlock, lol, cal_fail", fontsize=7, va="center")
    axis.set_xlim(-0.6, 15.6)
    axis.set_ylim(0.0, 8.9)
    axis.set_aspect("equal")
    axis.axis("off")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "doc/img/block_diagram.png")
