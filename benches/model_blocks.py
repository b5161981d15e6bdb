# ============================================================================
# model_blocks.py : block simulations that set the model's parameters
# ============================================================================
"""Block decks at one corner, and the model parameters taken from them.

Each deck runs through the sign-off tool's header ($SIGNOFF_HEADER) and cells
($SIGNOFF_NETLIST) in its own folder under $SIGNOFF_DIR.
"""

import concurrent.futures
import math
import os
import re
import subprocess
from pathlib import Path

import converter_runs
import measure

BENCHES = Path(__file__).resolve().parent
JOBS = 4
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted"
                           r"|\bmeas\w*\b.*\bfailed\b|\bno such vector\b", re.I)

# design values that the model's parameters are checked against
N_SENSE = 1000.0
R_PS = 4000.0
I_SEQUENCER = 150e-6          # sink on VOA until the flow's power report replaces it

# fw_core and bias print no supply current; their planned currents stand in
I_FW_CORE_PLAN = 60e-6
I_BIAS_PLAN = 20e-6


class BlockError(Exception):
    """A block run that failed, or a figure that it did not print."""


# ----------------------------------------------------------------------------
# Decks and figures
# ----------------------------------------------------------------------------
# The freewheel ratio in use comes from the transient of phase 4 at 2 and 6
# clocks where that bench exists, and from the static ratio otherwise.
def ratio_deck():
    use = BENCHES / "fw_ratio_use.sp"
    if use.exists():
        return "fw_ratio_use", ["ratio_use_2clk_pct", "ratio_use_6clk_pct"]
    return "fw_ratio", ["ratio_error_pct"]


def block_figures():
    """The figures each block deck must print, by deck name."""
    ratio_name, ratio_figures = ratio_deck()
    return {
        "power_switching": ["ron_sw1", "ron_sw2", "ron_sw3", "ron_k3", "ron_sw4", "ron_k4", "ron_sw5"]
                           + [f"dead_sw{n}_{end}_ns" for n in range(1, 6) for end in ("min", "max")]
                           + [f"qg_sw{n}_pc" for n in range(1, 6)]
                           + ["i_vdda_ua", "i_voa_ua", "p_drive_uw"],
        "switch_edges": ["e_on_20ma_pj", "e_off_20ma_pj", "e_on_60ma_pj", "e_off_60ma_pj",
                         "c_lx2_ground_pf", "c_lx2_vouta_pf"],
        "peak_comparator_delay": ["delay_ns", "offset_mv", "idd_ua"],
        "output_comparator_delay": ["delay_ns", "offset_mv", "idd_ua", "ramp_mv_200ns"],
        "zcd_timing": ["delay_h_ns", "delay_l_ns", "idd_ua"],
        "zcd_trip": ["trip_h_mv", "trip_l_mv"],
        "peak_sensor_track": ["gain_error_50_pct", "gain_error_100_pct", "lag_50_ns", "lag_100_ns",
                              "idda_ua", "ivin_extra_ua"],
        "divider_ratio": ["ratio_code4_buck", "ratio_code4_boost", "out_code0_buck_pct", "out_code7_buck_pct",
                          "out_code0_boost_pct", "out_code7_boost_pct", "istring_buck_ua", "istring_boost_ua"],
        ratio_name: ratio_figures,
        "fw_core_settle": ["vc_preset_v", "vc_clamp_v"],
    }


def deck_text(name):
    """Header and cells, then the bench deck with its title dropped and includes inlined."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = converter_runs.inline(BENCHES / f"{name}.sp")
    if not lines or not lines[0].strip():
        raise BlockError(f"{name}.sp has no title line")
    body = [f"* {name}", f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    return "\n".join(body) + "\n"


def parse_figures(text, wanted):
    """The last value printed under each wanted name; any missing or non-finite fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in wanted:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BlockError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BlockError("no figure " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BlockError("figure not finite: " + ", ".join(bad))
    return found


def check_log(text):
    match = NGSPICE_ERROR.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise BlockError(f"ngspice reported: {line.strip()}")


def run_block(name, wanted):
    """Simulate one block deck in its own folder and return its figures."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(deck_text(name))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    try:
        if done.returncode != 0:
            raise BlockError(f"ngspice exited with {done.returncode}")
        check_log(text)
        return parse_figures(text, wanted)
    except BlockError as error:
        raise BlockError(f"{name} in {folder}: {error}") from None


def run_blocks(jobs=JOBS, decks=None):
    """The block decks (every one, or those named), at most `jobs` at once.

    Returns {deck: {figure: value}}.
    """
    wanted = block_figures()
    if decks is not None:
        unknown = set(decks) - set(wanted)
        if unknown:
            raise BlockError("no block deck " + ", ".join(sorted(unknown)))
        wanted = {name: wanted[name] for name in decks}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_block, name, figures) for name, figures in wanted.items()}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------
def linear_fit(x1, y1, x2, y2):
    """Intercept and slope of the line through two points."""
    if x1 == x2:
        raise BlockError("a fit needs two distinct points")
    slope = (y2 - y1) / (x2 - x1)
    return y1 - slope * x1, slope


def trimmed_ratio(ratio_code4, out_code0_pct, out_code7_pct, code):
    """Divider ratio at a trim code, from code 4 and the output moves at codes 0 and 7."""
    if not 0 <= code <= 7:
        raise BlockError(f"trim code {code} lies outside 0 to 7")
    if code >= 4:
        shift_pct = out_code7_pct * (code - 4) / 3.0
    else:
        shift_pct = out_code0_pct * (4 - code) / 4.0
    return ratio_code4 / (1.0 + shift_pct / 100.0)


def edge_parameters(blocks):
    """SW1's edge energies and LX2's charge from switch_edges, as {parameter: (value, source)}."""
    try:
        edges = blocks["switch_edges"]
    except KeyError:
        raise BlockError("no figures of switch_edges") from None

    def figure(name):
        if name not in edges:
            raise BlockError(f"no figure switch_edges.{name}")
        return edges[name]

    parameters = {}

    # SW1 edges, energy linear in the current
    for edge in ("on", "off"):
        low = 1e-12 * figure(f"e_{edge}_20ma_pj")
        high = 1e-12 * figure(f"e_{edge}_60ma_pj")
        intercept, slope = linear_fit(20e-3, low, 60e-3, high)
        parameters[f"E_{edge.upper()}_SW1"] = (intercept, f"switch_edges.e_{edge}_20ma_pj, e_{edge}_60ma_pj (fit at 0 A)")
        parameters[f"E_{edge.upper()}_SW1_PER_A"] = (slope, f"switch_edges.e_{edge}_20ma_pj, e_{edge}_60ma_pj (slope)")

    # LX2 charge that SW3 and SW4 discharge when they turn on from the diode level
    for target in ("ground", "vouta"):
        capacitance = figure(f"c_lx2_{target}_pf")
        if capacitance <= 0:
            raise BlockError(f"LX2 capacitance to {target} is {capacitance} pF")
        parameters[f"C_LX2_{target.upper()}"] = (1e-12 * capacitance, f"switch_edges.c_lx2_{target}_pf")

    for name, (value, source) in parameters.items():
        if not math.isfinite(value):
            raise BlockError(f"{name} from {source} is not finite")
    return parameters


def model_parameters(blocks, codes=None):
    """Model parameters from the block figures.

    Returns {parameter: (value, source)}, where source names the deck and
    figure that the value comes from.
    """
    def figure(deck, name):
        try:
            return blocks[deck][name]
        except KeyError:
            raise BlockError(f"no figure {deck}.{name}") from None

    parameters = {}

    def put(name, value, source):
        if not math.isfinite(value):
            raise BlockError(f"{name} from {source} is not finite")
        parameters[name] = (value, source)

    # switches and cascodes
    for switch in ("sw1", "sw2", "sw3", "k3", "sw4", "k4", "sw5"):
        put(f"R_{switch.upper()}", figure("power_switching", f"ron_{switch}"), f"power_switching.ron_{switch}")

    # dead times and gate charges
    for n in range(1, 6):
        low = figure("power_switching", f"dead_sw{n}_min_ns")
        high = figure("power_switching", f"dead_sw{n}_max_ns")
        if low <= 0 or high < low:
            raise BlockError(f"dead time of SW{n} from {low} to {high} ns")
        put(f"DEAD_SW{n}_NS", 0.5 * (low + high), f"power_switching.dead_sw{n}_min_ns, _max_ns (mean)")
        charge = figure("power_switching", f"qg_sw{n}_pc")
        if charge <= 0:
            raise BlockError(f"gate charge of SW{n} is {charge} pC")
        put(f"QG_SW{n}", 1e-12 * charge, f"power_switching.qg_sw{n}_pc")

    parameters |= edge_parameters(blocks)

    # peak sensor, two-point line through 50 and 100 mA
    v50 = 0.05 * R_PS / N_SENSE * (1.0 + figure("peak_sensor_track", "gain_error_50_pct") / 100.0)
    v100 = 0.10 * R_PS / N_SENSE * (1.0 + figure("peak_sensor_track", "gain_error_100_pct") / 100.0)
    offset, slope = linear_fit(0.05, v50, 0.10, v100)
    put("PS_GAIN_ERR", slope / (R_PS / N_SENSE) - 1.0, "peak_sensor_track.gain_error_50_pct, _100_pct (slope)")
    put("PS_OFFSET", offset, "peak_sensor_track.gain_error_50_pct, _100_pct (intercept)")
    put("PS_LAG_NS", 0.5 * (figure("peak_sensor_track", "lag_50_ns") + figure("peak_sensor_track", "lag_100_ns")),
        "peak_sensor_track.lag_50_ns, lag_100_ns (mean)")

    # comparators
    put("PK_DELAY_NS", figure("peak_comparator_delay", "delay_ns"), "peak_comparator_delay.delay_ns")
    put("PK_OFFSET", 1e-3 * figure("peak_comparator_delay", "offset_mv"), "peak_comparator_delay.offset_mv")
    put("OK_DELAY_NS", figure("output_comparator_delay", "delay_ns"), "output_comparator_delay.delay_ns")
    put("OK_OFFSET", 1e-3 * figure("output_comparator_delay", "offset_mv"), "output_comparator_delay.offset_mv")
    put("RAMP_RATE", 1e-3 * figure("output_comparator_delay", "ramp_mv_200ns") / 200e-9,
        "output_comparator_delay.ramp_mv_200ns")
    put("ZH_DELAY_NS", figure("zcd_timing", "delay_h_ns"), "zcd_timing.delay_h_ns")
    put("ZL_DELAY_NS", figure("zcd_timing", "delay_l_ns"), "zcd_timing.delay_l_ns")
    put("ZH_TRIP", 1e-3 * figure("zcd_trip", "trip_h_mv"), "zcd_trip.trip_h_mv")
    put("ZL_TRIP", 1e-3 * figure("zcd_trip", "trip_l_mv"), "zcd_trip.trip_l_mv")

    # dividers at the committed trim codes
    code_a, code_b = codes if codes is not None else converter_runs.committed_codes()
    put("RATIO_A", trimmed_ratio(figure("divider_ratio", "ratio_code4_buck"),
                                 figure("divider_ratio", "out_code0_buck_pct"),
                                 figure("divider_ratio", "out_code7_buck_pct"), code_a),
        f"divider_ratio.ratio_code4_buck, out_code0/7_buck_pct (code {code_a})")
    put("RATIO_B", trimmed_ratio(figure("divider_ratio", "ratio_code4_boost"),
                                 figure("divider_ratio", "out_code0_boost_pct"),
                                 figure("divider_ratio", "out_code7_boost_pct"), code_b),
        f"divider_ratio.ratio_code4_boost, out_code0/7_boost_pct (code {code_b})")

    # freewheel sensor ratio in use, and the integrator's preset and clamp
    ratio_name, ratio_figures = ratio_deck()
    if ratio_name == "fw_ratio_use":
        short = figure(ratio_name, "ratio_use_2clk_pct")
        long = figure(ratio_name, "ratio_use_6clk_pct")
        source = "fw_ratio_use.ratio_use_2clk_pct", "fw_ratio_use.ratio_use_6clk_pct"
    else:
        short = long = figure(ratio_name, "ratio_error_pct")
        source = "fw_ratio.ratio_error_pct (static)", "fw_ratio.ratio_error_pct (static)"
    put("FW_ERR_2CLK", short / 100.0, source[0])
    put("FW_ERR_6CLK", long / 100.0, source[1])
    put("VC_PRESET", figure("fw_core_settle", "vc_preset_v"), "fw_core_settle.vc_preset_v")
    put("VC_CLAMP", figure("fw_core_settle", "vc_clamp_v"), "fw_core_settle.vc_clamp_v")

    # Controller current from the cell: peak sensor (VDDA and the replica
    # beyond its sensed current), peak comparator, both output comparators,
    # both zero-current detectors and the power stage's level shifters and
    # delays at one pulse of each switch a cycle, with fw_core and bias at
    # their planned currents.
    controller = (figure("peak_sensor_track", "idda_ua") + figure("peak_sensor_track", "ivin_extra_ua")
                  + figure("peak_comparator_delay", "idd_ua")
                  + 2 * figure("output_comparator_delay", "idd_ua")
                  + figure("zcd_timing", "idd_ua")
                  + figure("power_switching", "i_vdda_ua")) * 1e-6 + I_FW_CORE_PLAN + I_BIAS_PLAN
    put("I_CTRL", controller, "peak_sensor_track.idda_ua + ivin_extra_ua, peak_comparator_delay.idd_ua, "
        "2 x output_comparator_delay.idd_ua, zcd_timing.idd_ua, power_switching.i_vdda_ua, "
        "fw_core and bias planned")

    # loads on the outputs: the sequencer's sink, the input inverters and the dividers
    put("I_VOA", I_SEQUENCER + 1e-6 * figure("power_switching", "i_voa_ua"),
        "sequencer 150 uA (planned) + power_switching.i_voa_ua")
    put("I_DIV_A", 1e-6 * figure("divider_ratio", "istring_buck_ua"), "divider_ratio.istring_buck_ua")
    put("I_DIV_B", 1e-6 * figure("divider_ratio", "istring_boost_ua"), "divider_ratio.istring_boost_ua")
    return parameters


def plusargs(parameters):
    """vvp plusargs that set the model's parameters."""
    return [f"+{name}={value:.9g}" for name, (value, _) in sorted(parameters.items())]
