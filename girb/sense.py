"""Sense margin sample: runs the read deck and the offset deck of benches/ at signoff's corner and
seed, and prints the split, the offset and their ratio."""

import os
import re
import subprocess
import sys
from pathlib import Path

READ_DECK = Path("benches/sense_read.sp")
OFFSET_DECK = Path("benches/sense_offset.sp")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]


class SampleError(Exception):
    pass


def figures(text, names):
    """The last value printed under each name; every name must be there, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SampleError(f"unparsed value in {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SampleError(f"no value printed for {', '.join(missing)}")
    if any(value != value or abs(value) == float("inf") for value in found.values()):
        raise SampleError(f"non-finite figure in {found}")
    return found


def wrapped(deck, header, netlist, params=()):
    title, body = deck.split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.6g}" for name, value in params]
    return "\n".join(lines) + "\n" + body


def simulate(folder, name, text, wanted):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise SampleError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return figures(run.stdout, wanted)


def judge(read, offset):
    """Figures of one sample; the ratio is left out unless the read and the presets were right."""
    result = {"split_mv": read["split_mv"], "common_mv": read["common_mv"], "se_ns": read["se_ns"],
              "offset_mv": offset["offset_mv"]}
    healthy = read["bad_presets"] == 0 and offset["bad_presets"] == 0 and read["read_ok"] == 1
    if healthy and read["split_mv"] > 0:
        result["offset_per_split"] = offset["offset_mv"] / read["split_mv"]
    else:
        result["sample_ok"] = 0
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"sense: {error} is not set; run this through signoff", file=sys.stderr)
        return 2
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    try:
        read = simulate(folder, "sense_read", wrapped(READ_DECK.read_text(), header, netlist),
                        ["bad_presets", "read_ok", "split_mv", "common_mv", "se_ns"])
        offset = simulate(folder, "sense_offset",
                          wrapped(OFFSET_DECK.read_text(), header, netlist, [("common_mv", read["common_mv"])]),
                          ["bad_presets", "offset_mv"])
    except (SampleError, OSError) as error:
        print(f"sense: {error}", file=sys.stderr)
        return 1
    for name, value in judge(read, offset).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
