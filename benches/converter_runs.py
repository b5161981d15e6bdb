# ============================================================================
# converter_runs.py : trim and boundary searches over converter runs
# ============================================================================
"""Command benches that run the converter several times in parallel.

    python3 benches/converter_runs.py trim
    python3 benches/converter_runs.py boundary

Each run is a deck built from benches/converter.inc and converter_run.inc
around the sign-off tool's header ($SIGNOFF_HEADER) and cells
($SIGNOFF_NETLIST), simulated by ngspice in its own folder under $SIGNOFF_DIR.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CODE_STEP_PCT = 0.5           # output change of one trim code
NOMINAL_CODE = 4


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def inline(path, seen=()):
    """The file's lines with its .include files written out and $ROOT filled in."""
    path = Path(path).resolve()
    if path in seen:
        raise measure.MeasureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            lines += inline(path.parent / match[1], (*seen, path))
        else:
            lines.append(line)
    return lines


def deck_text(title, parameters):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise measure.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    # The run's own values come last, because the last .param wins over the
    # committed trim codes.
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += inline(BENCHES / "converter.inc") + inline(BENCHES / "converter_run.inc")
    lines += [f".param {name} = {value}" for name, value in parameters.items()] + [".end", ""]
    return "\n".join(lines)


def converter_parameters(load_a, load_b, cycles, trima=None, trimb=None):
    parameters = {
        "load_a": f"{load_a}m", "load_a2": f"{load_a}m", "t_step": 1, "load_b": f"{load_b}m",
        "iref": "15u", "iref_step": 1, "t_iref": 1, "va0": 1.2, "vb0": 3.0,
        "t_end": f"{{150n + {cycles}*500n + 100n}}", "tran_step": "4n",
    }
    if trima is not None:
        parameters["trima"] = trima
        parameters["trimb"] = trimb
    return parameters


def run(name, parameters):
    """Simulate one deck in its own folder. Returns the folder."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(name, parameters))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise measure.MeasureError(f"ngspice failed in {folder}; see run.log")
    return folder


def run_all(jobs, workers=None):
    """Run {name: parameters} in parallel, all at once unless workers says; every run must succeed."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or len(jobs)) as pool:
        futures = {name: pool.submit(run, name, parameters) for name, parameters in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def window(folder, first, last):
    vectors, time, code, start = measure.load_run(folder / "converter.raw")
    figures, edges = measure.steady_figures(vectors, time, code, start, first, last)
    figures |= measure.run_checks(vectors, time, code, start, folder)
    return vectors, time, code, edges, figures


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------
def trim_code(error_pct):
    """The code that brings an output with this error at code 4 nearest its target."""
    code = NOMINAL_CODE - int(round(error_pct / CODE_STEP_PCT))
    return min(7, max(0, code))


def committed_codes():
    text = (BENCHES / "trim_code.inc").read_text()
    codes = dict(re.findall(r"(?m)^\.param\s+(trima|trimb)\s*=\s*(\d+)", text))
    if set(codes) != {"trima", "trimb"}:
        raise measure.MeasureError("trim_code.inc does not give trima and trimb")
    return int(codes["trima"]), int(codes["trimb"])


def write_trim_include(code_a, code_b):
    """Commit the codes that the trim bench found at typical."""
    for code in (code_a, code_b):
        if not 0 <= code <= 7:
            raise measure.MeasureError(f"trim code {code} lies outside 0 to 7")
    (BENCHES / "trim_code.inc").write_text(
        "* " + "=" * 76 + "\n"
        "* trim_code.inc : committed divider trim codes\n"
        "* " + "=" * 76 + "\n"
        "* Written by `make trim` from the trim bench at tt; code 4 is nominal.\n"
        f".param trima = {code_a}\n"
        f".param trimb = {code_b}\n")


def trim(cycles, window_cycles):
    folder = run("code4", converter_parameters(10, 10, cycles, NOMINAL_CODE, NOMINAL_CODE))
    vectors, time, code, edges, figures = window(folder, cycles - window_cycles, cycles)
    means_a = measure.cycle_means(time, measure.need(vectors, "vouta"), edges)
    means_b = measure.cycle_means(time, measure.need(vectors, "voutb"), edges)
    error_a = 100.0 * (float(np.mean(means_a)) - measure.TARGET_A) / measure.TARGET_A
    error_b = 100.0 * (float(np.mean(means_b)) - measure.TARGET_B) / measure.TARGET_B
    code_a, code_b = trim_code(error_a), trim_code(error_b)
    committed_a, committed_b = committed_codes()
    return {
        "buck_untrimmed_pct": error_a,
        "boost_untrimmed_pct": error_b,
        "buck_drift_mv": figures["buck_drift_mv"],
        "boost_drift_mv": figures["boost_drift_mv"],
        "phase_faults": figures["phase_faults"],
        "cosim_backups": figures["cosim_backups"],
        "code_a": code_a,
        "code_b": code_b,
        "code_a_offset": abs(code_a - committed_a),
        "code_b_offset": abs(code_b - committed_b),
    }


# ----------------------------------------------------------------------------
# Load-balance boundary
# ----------------------------------------------------------------------------
SPACING_MA = 2.0             # spacing of the runs, and the dip's distance
ROUNDS = 3


def missing_loads(loads, shares, level=0.25):
    """Loads still to run before the boundary and its dip can be read, by rule.

    While the lightest load already holds the level of 2-2 cycles, or no
    load reaches it, two loads are added beyond the end that the boundary
    lies past. Once the shares rise through it, the dip needs a run 2 mA
    either side of the run nearest the boundary.
    """
    if len(loads) != len(shares) or not loads:
        raise measure.MeasureError("each boundary run needs its share of 2-2 cycles")
    order = np.argsort(loads)
    loads = np.asarray(loads, dtype=float)[order]
    shares = np.asarray(shares, dtype=float)[order]
    if shares[0] >= level:
        return [loads[0] - 2 * SPACING_MA, loads[0] - SPACING_MA]
    if np.all(shares < level):
        return [loads[-1] + SPACING_MA, loads[-1] + 2 * SPACING_MA]
    found = measure.boundary_load(loads, shares, level)
    centre = loads[np.argmin(np.abs(loads - found))]
    return [load for load in (centre - SPACING_MA, centre + SPACING_MA)
            if not np.any(np.isclose(loads, load))]


def dip_loads(loads, found):
    """The run nearest the boundary and those 2 mA either side of it."""
    loads = np.asarray(sorted(loads), dtype=float)
    centre = loads[np.argmin(np.abs(loads - found))]
    picked = []
    for load in (centre - SPACING_MA, centre, centre + SPACING_MA):
        match = loads[np.isclose(loads, load)]
        if len(match) != 1:
            raise measure.MeasureError(f"no boundary run at {load:g} mA for the dip")
        picked.append(float(match[0]))
    return picked


def boundary_runs(loads, cycles, window_cycles, tag):
    folders = run_all({f"{tag}_{load:g}ma": converter_parameters(round(load, 2), 10, cycles) for load in loads})
    runs = {}
    for load in loads:
        _, _, _, edges, figures = window(folders[f"{tag}_{load:g}ma"], cycles - window_cycles, cycles)
        figures["share_p22"] = figures["cycles_p22"] / (len(edges) - 1)
        runs[load] = figures
    return runs


def boundary(estimate, cycles, window_cycles):
    """Boundary load and efficiency dip from runs about the model's estimate.

    The first round runs the estimate and 2 mA either side in parallel.
    Further rounds run only the loads that missing_loads still asks for.
    """
    estimate = round(estimate, 2)
    runs = boundary_runs([estimate - SPACING_MA, estimate, estimate + SPACING_MA], cycles, window_cycles, "round1")
    for number in range(2, ROUNDS + 1):
        wanted = missing_loads(list(runs), [figures["share_p22"] for figures in runs.values()])
        if not wanted:
            break
        runs |= boundary_runs([round(load, 2) for load in wanted], cycles, window_cycles, f"round{number}")
    if missing_loads(list(runs), [figures["share_p22"] for figures in runs.values()]):
        raise measure.MeasureError(f"{ROUNDS} rounds of boundary runs did not place the boundary")

    loads = sorted(runs)
    found = measure.boundary_load(loads, [runs[load]["share_p22"] for load in loads])
    below, at, above = dip_loads(loads, found)
    figures = {
        "buck_load_ma": found,
        "model_boundary_ma": estimate,
        "runs": len(runs),
        "dip_centre_ma": at,
        "efficiency_dip_pts": measure.efficiency_dip_pts(runs[below]["efficiency_pct"], runs[at]["efficiency_pct"],
                                                         runs[above]["efficiency_pct"]),
    }
    figures |= {f"efficiency_{load:g}ma_pct": runs[load]["efficiency_pct"] for load in loads}
    figures |= {f"share_p22_{load:g}ma": runs[load]["share_p22"] for load in loads}
    figures["phase_faults"] = sum(run["phase_faults"] for run in runs.values())
    figures["cosim_backups"] = sum(run["cosim_backups"] for run in runs.values())
    return figures


def model_boundary():
    """The model's boundary load at this corner, from block simulations made here."""
    import model_runs

    return model_runs.corner_boundary(Path(os.environ.get("SIGNOFF_DIR", ".")))[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["trim", "boundary", "write-trim"])
    parser.add_argument("codes", nargs="*", type=int, help="write-trim: the codes of VOUTA and VOUTB")
    parser.add_argument("--cycles", type=int, default=60, help="cycles of the trim run")
    parser.add_argument("--boundary-cycles", type=int, default=50, help="cycles of each boundary run")
    parser.add_argument("--window", type=int, default=20, help="cycles at the end of each run that count")
    options = parser.parse_args(argv)
    if options.kind == "write-trim":
        if len(options.codes) != 2:
            raise measure.MeasureError("write-trim takes two codes")
        write_trim_include(*options.codes)
        return 0
    if options.kind == "trim":
        figures = trim(options.cycles, options.window)
    else:
        figures = boundary(model_boundary(), options.boundary_cycles, options.window)
    measure.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"Error: converter_runs.py: {error}")
        sys.exit(1)
