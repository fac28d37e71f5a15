"""Butterfly curves of the bit cell with the squares that girb.snm finds in them.

Run as ``python3 -m girb.plots --read FOLDER --write FOLDER`` on the folders where benches/snm.sp
wrote its sweeps, one corner each (the hold and read curves come from the first).
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from girb import snm


class PlotError(ValueError):
    """Sweeps that can't be drawn as the margins that girb.snm gives."""


def square_at(x, forward, backward, side):
    """Corner, side and signed gap of the square whose signed gap is side, on the drawn curves.

    The square's diagonal lies on y = x + n, from the first curve to the mirrored second one.
    """
    n, gap = snm.diagonal_gaps(x, forward, backward)
    index = int(np.argmin(np.abs(gap - side)))
    if abs(gap[index] - side) > 1e-9:
        raise PlotError(f"no diagonal holds a square of {side:.4g} V")

    # the first curve against x falls, so forward - x falls and can be inverted
    offset = np.minimum.accumulate(np.asarray(forward, dtype=float)) - x
    first_x = float(np.interp(n[index], offset[::-1], x[::-1]))
    second_x = first_x - gap[index]
    left = min(first_x, second_x)
    return (left, left + n[index]), abs(float(gap[index]))


def draw_butterfly(axes, x, forward, backward, squares, title):
    axes.plot(x, forward, color="C0", lw=1)
    axes.plot(backward, x, color="C1", lw=1)
    for corner, side in squares:
        axes.add_patch(_square_patch(corner, side))
    top = float(x[-1])
    axes.set_xlim(0, top)
    axes.set_ylim(0, top)
    axes.set_aspect("equal")
    axes.set_title(title, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_xlabel("qb (V)", fontsize=7)


def _square_patch(corner, side):
    from matplotlib.patches import Rectangle
    return Rectangle(corner, side, side, fill=False, edgecolor="C3", lw=1)


def butterflies(read_folder, write_folder):
    """(title, x, forward, backward, squares, margin_mv) for hold, read and write."""
    read_folder, write_folder = Path(read_folder), Path(write_folder)
    panels = []

    for mode in ("hold", "read"):
        x, qa, qb = snm.read_sweep(read_folder / snm.SWEEPS[mode])
        upper, lower = snm.lobes(x, qa, qb)
        squares = [square_at(x, qa, qb, upper), square_at(x, qa, qb, -lower)]
        margin = 1e3 * min(upper, lower)
        panels.append((f"{mode}, {read_folder.name}: {margin:.0f} mV", x, qa, qb, squares, margin))

    # the write margin is the worse of the two writes, drawn with the written half first
    x, a_low, b_high = snm.read_sweep(write_folder / snm.SWEEPS["write_bl"])
    y, a_high, b_low = snm.read_sweep(write_folder / snm.SWEEPS["write_blb"])
    writes = [(snm.write_margin(x, a_low, b_high), x, a_low, b_high),
              (snm.write_margin(y, b_low, a_high), y, b_low, a_high)]
    margin, x, written, other = min(writes, key=lambda item: item[0])
    squares = [square_at(x, written, other, -margin)]
    panels.append((f"write, {write_folder.name}: {1e3 * margin:.0f} mV", x, written, other, squares,
                   1e3 * margin))
    return panels


def plot_butterflies(read_folder, write_folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = butterflies(read_folder, write_folder)
    figure, axes = plt.subplots(1, 3, figsize=(6.25, 2.5))
    for axis, (title, x, forward, backward, squares, _) in zip(axes, panels):
        draw_butterfly(axis, x, forward, backward, squares, title)
    axes[0].set_ylabel("q (V)", fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72)
    plt.close(figure)
    return panels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m girb.plots", description=__doc__.splitlines()[0])
    parser.add_argument("--read", required=True, type=Path, help="snm run folder for the hold and read curves")
    parser.add_argument("--write", required=True, type=Path, help="snm run folder for the write curves")
    parser.add_argument("--out", default=Path("doc/plots/butterfly.png"), type=Path)
    args = parser.parse_args(argv)
    try:
        panels = plot_butterflies(args.read, args.write, args.out)
    except (snm.SweepError, PlotError) as error:
        print(f"girb.plots: {error}", file=sys.stderr)
        return 1
    for title, *_ in panels:
        print(title)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
