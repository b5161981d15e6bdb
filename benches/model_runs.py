# ============================================================================
# model_runs.py : converter model runs and the model's command benches
# ============================================================================
"""Command benches of the real-number converter model.

    python3 benches/model_runs.py model [--cycles 40] [--window 20]
    python3 benches/model_runs.py model_loss
    python3 benches/model_runs.py curve PARAMETERS OUTPUT

model and model_loss simulate the blocks at the corner through the sign-off
tool's header and cells, and run the model with their figures; model also
runs the transistor converter at the three boundary loads.
"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import converter_runs
import measure
import model_blocks

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "tandem_model.sv", ROOT / "model" / "tandem_tb.sv"]
JOBS = 4
BOOST_LOAD_MA = 10.0
SCAN_LOADS_MA = [12.0 + 2.0 * k for k in range(13)]
SCAN_CYCLES = 200
SCAN_WINDOW = 100
LOSS_CYCLES = 300
LOSS_WINDOW = 100
FIGURES = ("buck_error_pct", "boost_error_pct", "efficiency_pct", "peak_step_pct", "peak_mean_ma",
           "il_least_ma", "cycles_p21", "cycles_p22", "shoot_through", "loss_total_mw",
           "loss_switches_mw", "loss_dcr_mw", "loss_diode_mw", "loss_gate_mw", "loss_controller_mw",
           "loss_output_side_mw", "loss_edges_mw", "sw1_gate_uw", "sw1_edge_uw", "sw1_switching_uw")


class ModelError(Exception):
    """A model run that failed or printed less than it must."""


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def build(folder):
    """Compile the sequencer, the model and its testbench; returns the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tandem_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if "sorry: constant selects" not in line]
    if done.returncode != 0 or not target.exists():
        raise ModelError("iverilog failed: " + " | ".join(errors[-5:]))
    return target


def parse_run(text):
    """Figures of one model run; every figure must be there and finite."""
    try:
        figures = model_blocks.parse_figures(text, FIGURES)
    except model_blocks.BlockError as error:
        raise ModelError(f"model run: {error}") from None
    if figures["shoot_through"] != 0:
        raise ModelError("the model saw two switches on one node")
    return figures


def run_point(vvp, vin, load_a_ma, load_b_ma, parameters, cycles, window):
    arguments = ["vvp", "-n", str(vvp), f"+vin={vin:g}", f"+load_a={load_a_ma * 1e-3:.6g}",
                 f"+load_b={load_b_ma * 1e-3:.6g}", f"+cycles={cycles}", f"+window={window}"]
    arguments += model_blocks.plusargs(parameters)
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"vvp exited with {done.returncode} at {load_a_ma:g}/{load_b_ma:g} mA")
    try:
        return parse_run(done.stdout)
    except ModelError as error:
        raise ModelError(f"{vin:g} V, {load_a_ma:g}/{load_b_ma:g} mA: {error}") from None


def run_points(vvp, points, parameters, cycles, window, jobs=JOBS):
    """{key: (vin, load_a_ma, load_b_ma)} run in parallel; returns {key: figures}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(run_point, vvp, *point, parameters, cycles, window)
                   for key, point in points.items()}
        return {key: future.result() for key, future in futures.items()}


def p22_share(figures, window):
    return figures["cycles_p22"] / window


# ----------------------------------------------------------------------------
# Boundary estimate
# ----------------------------------------------------------------------------
def boundary_estimate(parameters, vin, folder, load_b_ma=BOOST_LOAD_MA, jobs=JOBS):
    """Buck load where the model's share of 2-2 cycles rises through 0.25.

    A scan in 2 mA steps finds the crossing, and a second scan in 0.5 mA
    steps inside that interval places it.
    """
    vvp = build(folder)

    def shares(loads):
        runs = run_points(vvp, {load: (vin, load, load_b_ma) for load in loads}, parameters,
                          SCAN_CYCLES, SCAN_WINDOW, jobs)
        return [p22_share(runs[load], SCAN_WINDOW) for load in loads]

    coarse = shares(SCAN_LOADS_MA)
    first = measure.boundary_load(SCAN_LOADS_MA, coarse)
    low = max(load for load in SCAN_LOADS_MA if load < first)
    index = SCAN_LOADS_MA.index(low)
    fine_loads = [low + 0.5 * k for k in range(1, 4)]
    fine = shares(fine_loads)
    loads = [low] + fine_loads + [SCAN_LOADS_MA[index + 1]]
    return measure.boundary_load(loads, [coarse[index]] + fine + [coarse[index + 1]])


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------
def write_parameters(path, parameters, corner):
    lines = ["# " + "=" * 76,
             f"# {Path(path).name} : model parameters from the block simulations",
             "# " + "=" * 76,
             f"# Generated by benches/model_runs.py from the block benches at {corner}; do not edit.",
             "# name                value             source"]
    for name, (value, source) in sorted(parameters.items()):
        lines.append(f"{name:<20s}  {value:<16.9g}  {source}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(None, 2)
        if len(fields) < 2:
            raise ModelError(f"{path}: unreadable line {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise ModelError(f"{path}: {fields[0]} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: {fields[0]} is not finite")
        parameters[fields[0]] = (value, fields[2] if len(fields) > 2 else "")
    if not parameters:
        raise ModelError(f"{path} holds no parameter")
    return parameters


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def corner():
    name = os.environ.get("SIGNOFF_CORNER", "")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise ModelError("SIGNOFF_VDD must be set")
    return name, float(vdd)


def corner_parameters(folder):
    """Block simulations at the corner, with the parameters written beside them."""
    name, _ = corner()
    parameters = model_blocks.model_parameters(model_blocks.run_blocks())
    write_parameters(Path(folder) / f"parameters_{name or 'corner'}.txt", parameters, name or "one corner")
    return parameters


def corner_boundary(folder):
    """The corner's input, the model parameters from its block runs, and the model's boundary load."""
    _, vin = corner()
    parameters = corner_parameters(folder)
    return vin, parameters, boundary_estimate(parameters, vin, Path(folder) / "model")


def efficiency_error_pts(model, transistor):
    """Largest |model - transistor| efficiency over the loads of both."""
    if set(model) != set(transistor) or not model:
        raise ModelError("the model and the transistors must hold the same loads")
    return max(abs(model[key] - transistor[key]) for key in model)


def model_bench(cycles, window, transistor_jobs=None):
    if not 0 < window < cycles:
        raise ModelError("the window must lie inside the run")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vin, parameters, boundary = corner_boundary(folder)
    loads = {"below": round(boundary - 2.0, 2), "at": round(boundary, 2), "above": round(boundary + 2.0, 2)}

    # transistor runs and the model at the same loads, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        model_future = pool.submit(run_points, build(folder / "model"),
                                   {name: (vin, load, BOOST_LOAD_MA) for name, load in loads.items()},
                                   parameters, cycles, window)
        runs = converter_runs.run_all({f"converter_{name}": converter_runs.converter_parameters(
            load, BOOST_LOAD_MA, cycles) for name, load in loads.items()}, transistor_jobs)
        model = model_future.result()
    transistor = {}
    faults = 0
    for name in loads:
        figures = converter_runs.window(runs[f"converter_{name}"], cycles - window, cycles)[4]
        transistor[name] = figures["efficiency_pct"]
        faults += figures["phase_faults"]

    figures = {"efficiency_error_pts": efficiency_error_pts({name: model[name]["efficiency_pct"] for name in loads},
                                                            transistor),
               "buck_load_ma": boundary}
    figures |= {f"efficiency_model_{name}_pct": model[name]["efficiency_pct"] for name in loads}
    figures |= {f"efficiency_transistor_{name}_pct": transistor[name] for name in loads}
    figures["phase_faults"] = faults
    return figures


def model_loss_bench():
    """SW1's edge loss at 10/10 mA from the corner's switch_edges run and the model.

    Only the power stage's edges are simulated here, to keep the bench short
    for the driver fault that reruns it at every corner. Every other block
    takes the model's typical figures, so the run prints SW1's edge loss
    alone and no efficiency.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name, vin = corner()
    parameters = model_blocks.edge_parameters(model_blocks.run_blocks(decks=("switch_edges",)))
    write_parameters(folder / f"parameters_{name or 'corner'}.txt", parameters, name or "one corner")
    run = run_point(build(folder / "model"), vin, 10.0, 10.0, parameters, LOSS_CYCLES, LOSS_WINDOW)
    return {"sw1_edge_uw": run["sw1_edge_uw"]}


# ----------------------------------------------------------------------------
# Efficiency curve
# ----------------------------------------------------------------------------
CURVE_VIN = (1.6, 1.8, 2.0)
CURVE_BOOST_MA = (2.0, 10.0, 20.0)
CURVE_BUCK_MA = tuple(2.0 * k for k in range(1, 21))
CURVE_CYCLES = 200
CURVE_WINDOW = 100


def curve(parameter_file, output, folder, jobs=JOBS):
    parameters = read_parameters(parameter_file)
    vvp = build(folder)
    points = {(vin, buck, boost): (vin, buck, boost)
              for vin in CURVE_VIN for boost in CURVE_BOOST_MA for buck in CURVE_BUCK_MA}
    runs = run_points(vvp, points, parameters, CURVE_CYCLES, CURVE_WINDOW, jobs)
    with open(output, "w") as handle:
        for (vin, buck, boost), figures in sorted(runs.items()):
            values = " ".join(f"{name} = {figures[name]:.6g}" for name in FIGURES)
            handle.write(f"vin={vin:g} load_a={buck:g} load_b={boost:g} {values}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["model", "model_loss", "curve"])
    parser.add_argument("files", nargs="*", help="curve: the parameter file and the output")
    parser.add_argument("--cycles", type=int, default=40, help="cycles of each run of the model bench")
    parser.add_argument("--window", type=int, default=20, help="cycles at the end of each run that are measured")
    parser.add_argument("--transistor-jobs", type=int, default=None,
                        help="transistor runs at once (default: all three)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="curve: model runs at once")
    options = parser.parse_args(argv)
    if options.kind == "model":
        figures = model_bench(options.cycles, options.window, options.transistor_jobs)
    elif options.kind == "model_loss":
        figures = model_loss_bench()
    else:
        if len(options.files) != 2:
            raise ModelError("curve takes the parameter file and the output")
        curve(options.files[0], options.files[1], ROOT / "build" / "model" / "curve", options.jobs)
        return 0
    measure.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, model_blocks.BlockError, measure.MeasureError) as error:
        print(f"Error: model_runs.py: {error}")
        sys.exit(1)
