"""Static noise margins from butterfly curves.

The two transfer curves of a cell are plotted against each other, one of them
mirrored about y = x, and the margin of each lobe is the side of the largest
square that fits between them.  The method follows the thesis "SRAM unit cell
optimisation with 250 nm CMOS technology and 2 Kb SRAM design" (section 1.3
and appendix A): a line of slope 1 is slid across the plot and the square's
side is the horizontal distance between the points where it meets the curves.

Run as ``python3 -m girb.snm [FOLDER]`` after benches/snm.sp to print
read_mv, hold_mv and write_mv from the sweeps that the deck wrote in FOLDER
(default: $SIGNOFF_DIR).
"""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

MIN_POINTS = 8
FINE_POINTS = 2001
DIAGONALS = 4001

# a transfer curve may rise by this share of the input span (solver noise)
RISE_TOLERANCE = 0.005

SWEEPS = {
    "hold": "snm_hold.txt",
    "read": "snm_read.txt",
    "write_bl": "snm_write_bl.txt",
    "write_blb": "snm_write_blb.txt",
}


class SweepError(ValueError):
    """A sweep that can't give a margin."""


def _checked(x, forward, backward):
    x = np.asarray(x, dtype=float)
    forward = np.asarray(forward, dtype=float)
    backward = np.asarray(backward, dtype=float)

    if x.ndim != 1 or forward.ndim != 1 or backward.ndim != 1:
        raise SweepError("sweep and curves must be one-dimensional")
    if not (len(x) == len(forward) == len(backward)):
        raise SweepError(
            f"input axis has {len(x)} points but the curves have {len(forward)} and {len(backward)}")
    if len(x) < MIN_POINTS:
        raise SweepError(f"only {len(x)} points in the sweep, at least {MIN_POINTS} needed")
    for name, values in (("input axis", x), ("first curve", forward), ("second curve", backward)):
        if not np.all(np.isfinite(values)):
            raise SweepError(f"{name} holds NaN or infinite values")

    steps = np.diff(x)
    if np.any(steps <= 0):
        raise SweepError("input axis is not strictly increasing")
    if steps.max() > 1.01 * steps.min() + 1e-12:
        raise SweepError("input axis is not evenly spaced")

    span = x[-1] - x[0]
    for name, values in (("first curve", forward), ("second curve", backward)):
        rise = np.max(values - np.minimum.accumulate(values))
        if rise > RISE_TOLERANCE * span:
            raise SweepError(f"{name} is not monotonic: it rises by {rise:.4g} V")

    return x, np.minimum.accumulate(forward), np.minimum.accumulate(backward)


def diagonal_gaps(x, forward, backward):
    """Signed side of the square along each diagonal y = x + n.

    forward is the output of the first half against x, backward that of the
    second half, which is drawn mirrored (its output on the x axis).  A positive
    gap lies in the upper-left lobe, a negative one in the lower-right lobe.
    Returns (n, gap).
    """
    x, forward, backward = _checked(x, forward, backward)

    fine = np.linspace(x[0], x[-1], FINE_POINTS)
    first = np.minimum.accumulate(PchipInterpolator(x, forward)(fine))
    second = np.minimum.accumulate(PchipInterpolator(x, backward)(fine))

    # first curve meets y = x + n where first(x) - x = n, which falls with x
    first_offset = first - fine
    # mirrored second curve is the point (second(t), t); on the diagonal t - second(t) = n
    second_offset = fine - second

    low = max(first_offset.min(), second_offset.min())
    high = min(first_offset.max(), second_offset.max())
    if high <= low:
        raise SweepError("the two curves share no diagonal")
    n = np.linspace(low, high, DIAGONALS)

    first_x = np.interp(n, first_offset[::-1], fine[::-1])
    second_t = np.interp(n, second_offset, fine)
    second_x = second_t - n
    return n, first_x - second_x


def lobes(x, forward, backward):
    """Largest square of the upper-left and of the lower-right lobe, in volts.

    A lobe that is missing (the curves cross once) is given as minus the
    narrowest gap on its side, which is the noise that would bring it back.
    """
    n, gap = diagonal_gaps(x, forward, backward)
    trough, peak = int(np.argmin(gap)), int(np.argmax(gap))

    # both lobes present: the lower-right one lies at smaller n.  Where the
    # curves run together near the metastable point they cross several times
    # within a few millivolts, so crossings are not used to find the lobes.
    if trough < peak:
        return float(gap[peak]), float(-gap[trough])

    # one lobe lost: its side holds only the other sign, plus the small tail
    # beyond the surviving stable point, which lies on the far side of it
    if -gap[trough] >= gap[peak]:
        return float(gap[trough:].max()), float(-gap[trough])
    return float(gap[peak]), float((-gap[:peak + 1]).max())


def static_margin(x, forward, backward):
    """Hold or read margin: the smaller lobe's square (negative if a lobe is lost)."""
    return min(lobes(x, forward, backward))


def write_margin(x, written_half, other_half):
    """Write margin of the thesis: the narrowest gap where the old state's lobe was.

    written_half is the half whose bitline is low, so its stored one is lost and
    that lobe is the upper-left one.  Negative if the lobe survives the write.
    """
    upper, _ = lobes(x, written_half, other_half)
    return -upper


def read_sweep(path):
    """Read a wrdata file with one scale column and two curves."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file {path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if rows:
                raise SweepError(f"{path}: unreadable line {line!r}")
            continue
    if not rows:
        raise SweepError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if widths != {3}:
        raise SweepError(f"{path}: expected three columns, found {sorted(widths)}")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def margins(folder):
    """hold, read and write margins in millivolts from the bench's sweeps in folder."""
    folder = Path(folder)
    sweeps = {mode: read_sweep(folder / name) for mode, name in SWEEPS.items()}

    # columns: input, output of half a (q), output of half b (qb)
    hold = static_margin(*sweeps["hold"])
    read = static_margin(*sweeps["read"])
    x, a_low, b_high = sweeps["write_bl"]
    write_q = write_margin(x, a_low, b_high)
    x, a_high, b_low = sweeps["write_blb"]
    write_qb = write_margin(x, b_low, a_high)
    return {"read_mv": 1e3 * read, "hold_mv": 1e3 * hold, "write_mv": 1e3 * min(write_q, write_qb)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("girb.snm: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = margins(folder)
    except SweepError as error:
        print(f"girb.snm: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
