"""Benches of the March C- engine: `sim` runs its self-checking bench and reset test in Icarus, `flow` takes it
through the stock OpenROAD flow on sky130hd and times the routed design at each corner alone."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ENGINE = Path("rtl/march_bist.sv")
MODEL = Path("tb/macro_model.sv")
BENCHES = [("failures", "march_bist_tb", Path("tb/march_bist_tb.sv")),
           ("unknown_outputs", "march_bist_reset_tb", Path("tb/march_bist_reset_tb.sv"))]

FLOW_CONFIG = Path("flow/config.mk")
FLOW_SDC = Path("flow/march_bist.sdc")
SLACK_SCRIPT = Path("flow/slack.tcl")
FLOW_FOLDERS = ["objects", "logs", "reports", "results"]
FLOW_VARIABLES = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
LAYOUT_IMAGE = "final_all.webp.png"
PLOT_WIDTH = 450
PLOT_COLOURS = 64


class BenchError(Exception):
    pass


def figure(text, name, kind=int):
    """The one value printed as "name = value"; none, two or a garbled one is an error."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines print {name}, one expected")
    try:
        value = kind(values[0])
    except ValueError as error:
        raise BenchError(f"unparsed {name} = {values[0]}") from error
    if value != value or abs(value) == float("inf"):
        raise BenchError(f"non-finite {name} = {values[0]}")
    return value


def run(command, folder, log, env=None):
    """Runs a tool in folder with its output in log; a non-zero exit is an error."""
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result


def simulate(folder):
    figures = {}
    for name, top, bench in BENCHES:
        sources = [str(path.resolve()) for path in (ENGINE, MODEL, bench)]
        compiled = run(["iverilog", "-g2012", "-o", f"{top}.vvp", "-s", top, *sources], folder, f"{top}_compile.log")
        # Icarus says "sorry" for a construct that it skips and still exits 0
        if re.search(r"sorry:|error:", compiled.stdout + compiled.stderr, re.IGNORECASE):
            raise BenchError(f"iverilog reported problems, see {folder / (top + '_compile.log')}")
        result = run(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")
        for line in result.stdout.splitlines():
            if line.startswith(("FAILED", "failed cases", "unknown after reset")):
                print(line, file=sys.stderr)
        figures[name] = figure(result.stdout, name)
    return figures


def flow_environment(folder):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    env = dict(os.environ, GIRB_ROOT=str(Path.cwd()), WORK_HOME=str(folder), NUM_CORES="2", TMPDIR="/tmp")
    make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_CONFIG.resolve()}", f"WORK_HOME={folder}"]
    return env, make


def flow_variables(folder, env, make):
    names = FLOW_VARIABLES + [f"{corner.upper()}_LIB_FILES" for corner in ("slow", "fast")]
    result = run(make + ["-s"] + [f"print-{name}" for name in names], folder, "variables.log", env)
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise BenchError(f"the flow does not set {', '.join(missing)}")
    if found["CORNERS"].split() != ["slow", "fast"]:
        raise BenchError(f"CORNERS is {found['CORNERS']!r}, slow fast expected")
    return found


def route_violations(logs, reports):
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise BenchError("5_2_route.json has no final DRC count")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = (reports / "5_route_drc.rpt").read_text().count("violation type:")
    if listed != count:
        raise BenchError(f"the router counts {count} violations and its report lists {listed}")
    return count


def corner_slack(folder, corner, liberty, results, env):
    sta_env = dict(env, BIST_LIBERTY=liberty, BIST_ODB=str(results / "6_final.odb"),
                   BIST_SPEF=str(results / "6_final.spef"), BIST_SDC=str(FLOW_SDC.resolve()))
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    result = run(["openroad", "-no_init", "-exit", str(SLACK_SCRIPT.resolve())], folder, f"sta_{corner}.log", sta_env)
    if figure(result.stdout, "constraints_clean") != 1:
        raise BenchError(f"check_setup found unconstrained or unclocked pins at {corner}, see sta_{corner}.log")
    return figure(result.stdout, "setup_slack_ns", float), figure(result.stdout, "hold_slack_ns", float)


def layout_plot(image, plot):
    from PIL import Image

    with Image.open(image) as picture:
        height = round(picture.height * PLOT_WIDTH / picture.width)
        small = picture.convert("RGB").resize((PLOT_WIDTH, height), Image.LANCZOS)
        small.quantize(colors=PLOT_COLOURS).save(plot, optimize=True)


def route(folder, plot=None):
    env, make = flow_environment(folder)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    found = flow_variables(folder, env, make)
    results, reports, logs = (Path(found[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    began = time.monotonic()
    run(make + ["finish"], folder, "flow.log", env)
    print(f"flow took {time.monotonic() - began:.0f} s", file=sys.stderr)

    figures = {"route_violations": route_violations(logs, reports)}
    for corner in ("slow", "fast"):
        setup, hold = corner_slack(folder, corner, found[f"{corner.upper()}_LIB_FILES"], results, env)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        figures[f"slack_{corner}_ns"] = min(setup, hold)

    metrics = json.loads((logs / "6_report.json").read_text())
    figures["cells"] = (metrics["finish__design__instance__count__stdcell"]
                        - metrics["finish__design__instance__count__class:tap_cell"])
    if plot:
        layout_plot(reports / LAYOUT_IMAGE, plot)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m girb.bist")
    parser.add_argument("bench", choices=["sim", "flow"])
    parser.add_argument("--out", type=Path, help="work folder when not run by signoff")
    parser.add_argument("--plot", type=Path, help="flow: write a picture of the routed engine here")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.out or f"build/bist_{args.bench}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = simulate(folder) if args.bench == "sim" else route(folder, args.plot)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"bist {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
