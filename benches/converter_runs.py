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
        "t_end": f"{{150n + {cycles}*500n + 100n}}", "tran_step": "1n",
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


def trim(cycles):
    folder = run("code4", converter_parameters(10, 10, cycles, NOMINAL_CODE, NOMINAL_CODE))
    vectors, time, code, edges, figures = window(folder, cycles - 40, cycles)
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
def boundary(scan_loads, scan_cycles, steady_cycles):
    scan = run_all({f"scan_{load}": converter_parameters(load, 10, scan_cycles) for load in scan_loads})
    shares = []
    checks = {}
    for load in scan_loads:
        _, _, _, edges, figures = window(scan[f"scan_{load}"], scan_cycles - 20, scan_cycles)
        shares.append(figures["cycles_p22"] / (len(edges) - 1))
        checks[f"scan_{load:g}ma"] = figures
    load = measure.boundary_load(scan_loads, shares)
    points = {"below": load - 2.0, "at": load, "above": load + 2.0}
    steady = run_all({name: converter_parameters(round(value, 2), 10, steady_cycles) for name, value in points.items()})
    steady_figures = {name: window(folder, steady_cycles - 40, steady_cycles)[4] for name, folder in steady.items()}
    efficiency = {name: figures["efficiency_pct"] for name, figures in steady_figures.items()}
    checks |= steady_figures
    figures = {"buck_load_ma": load,
               "efficiency_dip_pts": measure.efficiency_dip_pts(efficiency["below"], efficiency["at"], efficiency["above"])}
    figures |= {f"efficiency_{name}_pct": value for name, value in efficiency.items()}
    figures |= {f"share_p22_{scan_load}ma": share for scan_load, share in zip(scan_loads, shares)}
    figures["phase_faults"] = sum(run["phase_faults"] for run in checks.values())
    figures |= {f"cosim_backups_{name}": run["cosim_backups"] for name, run in checks.items()}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["trim", "boundary", "write-trim"])
    parser.add_argument("codes", nargs="*", type=int, help="write-trim: the codes of VOUTA and VOUTB")
    parser.add_argument("--cycles", type=int, default=60, help="cycles of the trim run")
    parser.add_argument("--scan", default="18,22,26", help="buck loads of the boundary scan, mA")
    parser.add_argument("--scan-cycles", type=int, default=40)
    parser.add_argument("--steady-cycles", type=int, default=60)
    options = parser.parse_args(argv)
    if options.kind == "write-trim":
        if len(options.codes) != 2:
            raise measure.MeasureError("write-trim takes two codes")
        write_trim_include(*options.codes)
        return 0
    if options.kind == "trim":
        figures = trim(options.cycles)
    else:
        loads = [float(value) for value in options.scan.split(",")]
        figures = boundary(loads, options.scan_cycles, options.steady_cycles)
    measure.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"Error: converter_runs.py: {error}")
        sys.exit(1)
