# Channel model parameters from block simulations

import math
import re
from pathlib import Path

from readout import ReadoutError
from readout.runlog import RunLog
from readout.wrdata import WrdataError, read_table

# Detector bench model (benches/detector.spice)
DETECTOR_CAPACITANCE = 1.3e-12
DARK_CURRENT_AT_70C = 100e-15
DARK_DOUBLING_C = 7.0

REFERENCE_V = 0.9

CTIA_BLOCK_NAMES = (
    "tn_in_ff", "tn_transfer_ff", "tn_out_ff", "tn_low_in_ff", "tn_low_transfer_ff", "tn_low_out_ff",
    "ota_gm_us", "ota_out_ff", "ota_in_out_ff", "ota_in_ff",
)
BLOCK_NAMES = CTIA_BLOCK_NAMES + ("cds_track_ff", "cds_held_ff")

# Pedestal probes of the switch deck, one a CTIA level
PEDESTAL_POINTS = 5
PEDESTAL_NAMES = tuple(f"{switch}_{kind}_{k}_v" for switch in ("sr", "ss") for kind in ("level", "held")
                       for k in range(1, PEDESTAL_POINTS + 1))
RELEASE_NAMES = ("release_in_closed_v", "release_in_open_v", "release_t_closed_v", "release_t_open_v")
SWITCH_NAMES = RELEASE_NAMES + ("kick_early_v", "kick_before_v", "kick_after_v", "hr_max_v", "hs_max_v") + PEDESTAL_NAMES

# Offset-storing stage probes (benches/model/cds_os.spice): its load on the CTIA, vcm - out at five
# held levels, a ramp, both ends of the output range, a railed reset sample, and its kick on the CTIA
STAGE_PEDESTAL_NAMES = tuple(f"stage_{kind}_{k}_v" for kind in ("level", "out") for k in range(1, PEDESTAL_POINTS + 1))
STAGE_NAMES = (
    "stage_load_ff", "gain_start_v", "gain_end_v", "gain_out_v", "out_low_v", "out_high_v",
    "capped_end_v", "capped_out_v", "vcm_v", "kick_v", "kick_delay_us",
) + STAGE_PEDESTAL_NAMES
JOIN_NAMES = ("cjoin_in", "cjoin_out", "cjoin_in_out")

# Follower gain and offset are fitted over the CTIA output window
FOLLOWER_FIT_V = (0.85, 1.6)

# The OTA's output range ends where its incremental gain falls to this share of its peak
WINDOW_GAIN_SHARE = 0.1

# Output levels of the A0 table, and the half width of the sweep fitted at each
A0_LEVELS = tuple(round(0.8 + 0.1 * k, 2) for k in range(15))
A0_FIT_HALF_WIDTH = 0.05

CTIA_SCALAR_NAMES = (
    "vref", "cpd", "idark", "cfb", "cf", "cin_high", "cin_low", "cout_high", "cout_low",
    "cds_tracking", "gm", "window_low", "window_high", "reset_pedestal", "gain_pedestal", "sr_kick",
)
SCALAR_NAMES = (
    "vref", "cpd", "idark", "cfb", "cf", "cin_high", "cin_low", "cout_high", "cout_low",
    "cds_tracking", "cr", "gm", "window_low", "window_high", "reset_pedestal", "gain_pedestal",
    "sr_kick", "hr_max", "hs_max", "follower_gain", "follower_offset", "follower_max",
)
STAGE_SCALAR_NAMES = ("vcm", "stage_gain", "out_low", "out_high", "cap_max")

# Tables, each a list of levels and a list of values: (levels, values, points)
A0_TABLE = ("a0_level", "a0", len(A0_LEVELS))
TABLES = (
    ("sr_level", "sr_pedestal", PEDESTAL_POINTS),
    ("ss_level", "ss_pedestal", PEDESTAL_POINTS),
    A0_TABLE,
)
STAGE_TABLES = (("pedestal_level", "pedestal", PEDESTAL_POINTS),)


def table_names(prefix, points):
    return tuple(f"{prefix}_{k}" for k in range(1, points + 1))


def names_with_tables(scalars, tables):
    return scalars + tuple(
        name for levels, values, points in tables for name in table_names(levels, points) + table_names(values, points))


# Parameter files: the passive channel, the CTIA alone, and the offset-storing stage
PARAMETER_NAMES = names_with_tables(SCALAR_NAMES, TABLES)
CTIA_PARAMETER_NAMES = names_with_tables(CTIA_SCALAR_NAMES, (A0_TABLE,))
STAGE_PARAMETER_NAMES = names_with_tables(STAGE_SCALAR_NAMES, STAGE_TABLES)

_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_CAPACITOR = re.compile(r"^\s*(c\w+)\s+\S+\s+\S+\s+([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)\s*$", re.I)


class ModelParamError(ReadoutError):
    pass


def read_columns(path, columns):
    """Rows of a wrdata sweep with the given number of columns."""
    try:
        return read_table(path, columns, header="none", min_rows=3).tolist()
    except WrdataError as error:
        raise ModelParamError(str(error)) from None


def follower_fit(rows, low=FOLLOWER_FIT_V[0], high=FOLLOWER_FIT_V[1]):
    """Gain, offset and highest output of the follower from (input, output) rows."""
    points = [(row[0], row[1]) for row in rows if low - 1e-9 <= row[0] <= high + 1e-9]
    if len(points) < 3:
        raise ModelParamError(f"the follower sweep has {len(points)} points from {low} to {high} V")
    count = len(points)
    mean_in = sum(p[0] for p in points) / count
    mean_out = sum(p[1] for p in points) / count
    spread = sum((p[0] - mean_in) ** 2 for p in points)
    if spread <= 0:
        raise ModelParamError("the follower sweep does not move its input")
    gain = sum((p[0] - mean_in) * (p[1] - mean_out) for p in points) / spread
    if not 0.5 < gain < 1.1:
        raise ModelParamError(f"follower gain {gain:.4f} is not that of a source follower")
    return gain, mean_out - gain * mean_in, max(row[1] for row in rows)


def output_window(rows, share=WINDOW_GAIN_SHARE, reference=REFERENCE_V):
    """Lowest and highest OTA output where its gain is at least share of its peak.

    rows hold (source, out, source, inn) of an inverting stage around the reference.
    """
    points = sorted((row[1], row[3]) for row in rows)
    gains = []
    for (out_a, inn_a), (out_b, inn_b) in zip(points, points[1:]):
        if out_b - out_a <= 0:
            continue
        step = inn_a - inn_b
        gains.append(((out_a + out_b) / 2, (out_b - out_a) / step if step > 0 else 0.0))
    if not gains:
        raise ModelParamError("the OTA sweep does not move its output")
    peak = max(gain for _, gain in gains)
    if peak <= 0:
        raise ModelParamError("the OTA sweep shows no gain")

    # walk out from the reference level while the gain holds
    start = min(range(len(gains)), key=lambda k: abs(gains[k][0] - reference))
    if gains[start][1] < share * peak:
        raise ModelParamError(f"the OTA has under {share:.0%} of its peak gain at {reference} V")
    low = high = start
    while low > 0 and gains[low - 1][1] >= share * peak:
        low -= 1
    while high < len(gains) - 1 and gains[high + 1][1] >= share * peak:
        high += 1
    return gains[low][0], gains[high][0]


def join_capacitances(text):
    """Wire estimates of the undrawn OTA to T-network join in channel.spice, F."""
    found = {}
    for line in text.splitlines():
        match = _CAPACITOR.match(line)
        if match and match[1].lower() in JOIN_NAMES:
            found[match[1].lower()] = float(match[2]) * _SPICE_SCALE[match[3].lower()]
    missing = [name for name in JOIN_NAMES if name not in found]
    if missing:
        raise ModelParamError(f"channel netlist has no {', '.join(missing)}")
    return found


def interpolate(levels, values, level):
    """Linear interpolation in a table of rising levels, held at its end values outside it."""
    if len(levels) != len(values) or len(levels) < 2:
        raise ModelParamError("a table needs at least two levels and one value for each")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelParamError(f"table levels {list(levels)} do not rise")
    if level <= levels[0]:
        return values[0]
    if level >= levels[-1]:
        return values[-1]
    k = next(k for k in range(1, len(levels)) if level <= levels[k])
    share = (level - levels[k - 1]) / (levels[k] - levels[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def pedestal_table(switches, switch):
    """Levels and pedestals of one sampling switch, sorted by level.

    A pedestal is the held sample less the CTIA level just before the switch opened.
    """
    return sorted_table(switch, [(switches[f"{switch}_level_{k}_v"],
                                  switches[f"{switch}_held_{k}_v"] - switches[f"{switch}_level_{k}_v"])
                                 for k in range(1, PEDESTAL_POINTS + 1)])


def sorted_table(name, points):
    """Levels and values of (level, value) points, sorted by level, which must be distinct."""
    points = sorted(points)
    levels = [level for level, _ in points]
    if any(b - a < 1e-3 for a, b in zip(levels, levels[1:])):
        raise ModelParamError(f"the {name} pedestal probes sit at {levels} V, not at {len(points)} distinct levels")
    return levels, [value for _, value in points]


def a0_table(rows, levels=A0_LEVELS, half_width=A0_FIT_HALF_WIDTH):
    """OTA DC gain at each output level, from a straight fit of inn against out around it.

    rows hold (source, out, source, inn) of an inverting stage around the reference.
    """
    gains = []
    for level in levels:
        points = [(row[1], row[3]) for row in rows if abs(row[1] - level) <= half_width + 1e-9]
        if len(points) < 3:
            raise ModelParamError(f"the OTA sweep has {len(points)} points within {half_width} V of {level} V")
        count = len(points)
        mean_out = sum(out for out, _ in points) / count
        mean_inn = sum(inn for _, inn in points) / count
        spread = sum((out - mean_out) ** 2 for out, _ in points)
        slope = sum((out - mean_out) * (inn - mean_inn) for out, inn in points) / spread if spread > 0 else 0.0
        if not slope < 0:
            raise ModelParamError(f"the OTA shows no inverting gain at {level} V")
        gains.append(-1.0 / slope)
    return list(levels), gains


def sr_kick(switches):
    """Step of the CTIA output as sr opens, less the drift of the 40 ns before the edge."""
    s = switches
    return (s["kick_after_v"] - s["kick_before_v"]) - (s["kick_before_v"] - s["kick_early_v"])


def table(params, levels, values, points):
    """One table of a parameter set as two lists."""
    return ([params[name] for name in table_names(levels, points)],
            [params[name] for name in table_names(values, points)])


def put_table(result, levels_name, values_name, levels, values):
    for name, value in zip(table_names(levels_name, len(levels)), levels):
        result[name] = value
    for name, value in zip(table_names(values_name, len(values)), values):
        result[name] = value


def dark_current(temp_c):
    return DARK_CURRENT_AT_70C * 2.0 ** ((temp_c - 70.0) / DARK_DOUBLING_C)


def ctia_parameters(values, swing_rows, joins, temp_c):
    """CTIA parameters in SI units from the block and release runs, without its load and kick."""
    b = s = values
    femto = 1e-15

    # feedback capacitances: the T-network's transfer plus the OTA's and the join's in-to-out coupling
    coupling = b["ota_in_out_ff"] * femto + joins["cjoin_in_out"]
    cfb = b["tn_transfer_ff"] * femto + coupling
    cf = b["tn_low_transfer_ff"] * femto + coupling

    # shunt capacitances at in and out, besides the detector and the CDS
    cin_ota = (b["ota_in_ff"] - b["ota_in_out_ff"]) * femto
    cout_ota = (b["ota_out_ff"] - b["ota_in_out_ff"]) * femto
    cin_high = (b["tn_in_ff"] - b["tn_transfer_ff"]) * femto + cin_ota + joins["cjoin_in"]
    cin_low = (b["tn_low_in_ff"] - b["tn_low_transfer_ff"]) * femto + cin_ota + joins["cjoin_in"]
    cout_high = (b["tn_out_ff"] - b["tn_transfer_ff"]) * femto + cout_ota + joins["cjoin_out"]
    cout_low = (b["tn_low_out_ff"] - b["tn_low_transfer_ff"]) * femto + cout_ota + joins["cjoin_out"]

    gm = b["ota_gm_us"] * 1e-6
    if gm <= 0:
        raise ModelParamError(f"OTA gm {gm:.4g} S must be positive")

    # The reset charge lands on in and ends on Cf. The gain switch charge lands on t, and with in
    # held at vref it moves out by q/C2, which is the t step with out held times Cf/Cfb.
    reset_charge = ((s["release_in_open_v"] - s["release_in_closed_v"])
                    * (DETECTOR_CAPACITANCE + b["tn_low_in_ff"] * femto))
    gain_step = s["release_t_open_v"] - s["release_t_closed_v"]
    tn_ratio = b["tn_low_transfer_ff"] / b["tn_transfer_ff"] if b["tn_transfer_ff"] > 0 else 0.0

    window_low, window_high = output_window(swing_rows)
    result = {
        "vref": REFERENCE_V,
        "cpd": DETECTOR_CAPACITANCE,
        "idark": dark_current(temp_c),
        "cfb": cfb,
        "cf": cf,
        "cin_high": cin_high,
        "cin_low": cin_low,
        "cout_high": cout_high,
        "cout_low": cout_low,
        "gm": gm,
        "window_low": window_low,
        "window_high": window_high,
        "reset_pedestal": -reset_charge / cf if cf > 0 else 0.0,
        "gain_pedestal": -gain_step * tn_ratio,
    }
    put_table(result, "a0_level", "a0", *a0_table(swing_rows))
    return result


def parameters(blocks, switches, swing_rows, follower_rows, joins, temp_c):
    """Model parameters of the passive channel in SI units from the block and switch runs."""
    b, s = blocks, switches
    femto = 1e-15
    result = ctia_parameters(b | s, swing_rows, joins, temp_c)
    follower_gain, follower_offset, follower_max = follower_fit(follower_rows)
    result.update({
        "cds_tracking": b["cds_track_ff"] * femto,
        "cr": (b["cds_track_ff"] - b["cds_held_ff"]) * femto,
        "sr_kick": sr_kick(s),
        "hr_max": s["hr_max_v"],
        "hs_max": s["hs_max_v"],
        "follower_gain": follower_gain,
        "follower_offset": follower_offset,
        "follower_max": follower_max,
    })
    put_table(result, "sr_level", "sr_pedestal", *pedestal_table(s, "sr"))
    put_table(result, "ss_level", "ss_pedestal", *pedestal_table(s, "ss"))
    check(result)
    return result


def os_parameters(values, swing_rows, joins, temp_c):
    """CTIA and stage parameters of the offset-storing channel in SI units from its block runs.

    The stage's pedestal is vcm - out with the input held, and its gain comes from the ramp less
    the pedestal at the level where hold opened. The capped reset level follows from the railed
    probe in the same way. The CTIA's kick, read a delay after az opened, is taken back to the az
    edge along the loop's time constant, since the model steps the CTIA there.
    """
    v = values
    ctia = ctia_parameters(v, swing_rows, joins, temp_c)
    ctia["cds_tracking"] = v["stage_load_ff"] * 1e-15

    levels, pedestals = sorted_table("stage", [(v[f"stage_level_{k}_v"], v[f"stage_out_{k}_v"])
                                               for k in range(1, PEDESTAL_POINTS + 1)])
    swing = v["gain_end_v"] - v["gain_start_v"]
    if not swing > 0.05:
        raise ModelParamError(f"the gain probe's input moves {swing * 1e3:.1f} mV, not a ramp")
    gain = (v["gain_out_v"] - interpolate(levels, pedestals, v["gain_end_v"])) / swing
    if not gain > 0:
        raise ModelParamError(f"stage gain {gain:.4g} must be positive")
    cap_max = v["capped_end_v"] - (v["capped_out_v"] - interpolate(levels, pedestals, v["capped_end_v"])) / gain
    stage = {
        "vcm": v["vcm_v"],
        "stage_gain": gain,
        "out_low": v["out_low_v"],
        "out_high": v["out_high_v"],
        "cap_max": cap_max,
    }
    put_table(stage, "pedestal_level", "pedestal", levels, pedestals)

    if v["kick_delay_us"] <= 0:
        raise ModelParamError(f"the kick is read {v['kick_delay_us']:.3g} us after az opened, not after it")
    ctia["sr_kick"] = v["kick_v"] * math.exp(v["kick_delay_us"] * 1e-6 / ctia_time_constant(ctia))
    check_ctia(ctia)
    check_stage(stage)
    return ctia, stage


def check_names(params, names):
    for name in names:
        if name not in params or not math.isfinite(params[name]):
            raise ModelParamError(f"parameter {name} is missing or not finite")
    unknown = sorted(set(params) - set(names))
    if unknown:
        raise ModelParamError(f"unknown parameters {', '.join(unknown)}")


def check_tables(params, tables):
    for levels, values, points in tables:
        levels_found = table(params, levels, values, points)[0]
        if any(b <= a for a, b in zip(levels_found, levels_found[1:])):
            raise ModelParamError(f"{levels}_1 to {levels}_{points} do not rise")


def check_ctia(params, names=CTIA_PARAMETER_NAMES, tables=(A0_TABLE,), positive=()):
    """Refuse CTIA parameters that no working channel has."""
    check_names(params, names)
    positive = ("cfb", "cf", "cin_high", "cin_low", "cout_high", "cout_low", "cds_tracking", "gm", "cpd") + positive
    for name in positive + table_names("a0", len(A0_LEVELS)):
        if params[name] <= 0:
            raise ModelParamError(f"parameter {name} = {params[name]:.4g} must be positive")
    check_tables(params, tables)
    if params["cfb"] >= params["cf"]:
        raise ModelParamError(f"high-gain Cfb {params['cfb']:.4g} F is not below Cf {params['cf']:.4g} F")
    if not params["window_low"] < params["vref"] < params["window_high"]:
        raise ModelParamError("the output window does not hold the reference level")


def check(params):
    """Refuse parameters that no working passive channel has."""
    check_ctia(params, PARAMETER_NAMES, TABLES, positive=("cr",))
    if params["hr_max"] <= params["vref"] or params["hs_max"] <= params["vref"]:
        raise ModelParamError("a sample stops following below the reference level")


def check_stage(params):
    """Refuse stage parameters that no working offset-storing stage has."""
    check_names(params, STAGE_PARAMETER_NAMES)
    check_tables(params, STAGE_TABLES)
    if params["stage_gain"] <= 0:
        raise ModelParamError(f"parameter stage_gain = {params['stage_gain']:.4g} must be positive")
    if not params["out_low"] < params["vcm"] < params["out_high"]:
        raise ModelParamError("the stage's output range does not hold vcm")
    if params["cap_max"] <= REFERENCE_V:
        raise ModelParamError(f"the capped reset level {params['cap_max']:.4g} V is not above the reference level")


def a0_at(params, level):
    return interpolate(*table(params, "a0_level", "a0", len(A0_LEVELS)), level)


def loop_time_constants(params):
    """High-gain tau = CL/(beta*gm) with both samples tracking and with sr open, s."""
    beta = params["cfb"] / (params["cpd"] + params["cin_high"] + params["cfb"])
    tracking = params["cout_high"] + params["cds_tracking"]
    return tracking / (beta * params["gm"]), (tracking - params["cr"]) / (beta * params["gm"]), beta


def ctia_time_constant(params):
    """High-gain tau = CL/(beta*gm) of a CTIA loaded by cds_tracking alone, s."""
    beta = params["cfb"] / (params["cpd"] + params["cin_high"] + params["cfb"])
    return (params["cout_high"] + params["cds_tracking"]) / (beta * params["gm"])


def read_logs(paths, names):
    """Values of names from several run logs, each from the one log that prints it."""
    logs = [RunLog.read(path) for path in paths]
    values = {}
    for name in names:
        found = [log for log in logs if name in log.names()]
        if not found:
            raise ModelParamError(f"no log of {', '.join(str(path) for path in paths)} prints {name}")
        if len(found) > 1:
            raise ModelParamError(f"{name} is printed by {found[0].source} and by {found[1].source}")
        values[name] = found[0].value(name)
    return values


def read_joins(channel_netlist):
    try:
        return join_capacitances(Path(channel_netlist).read_text())
    except OSError as error:
        raise ModelParamError(f"cannot read {channel_netlist}: {error.strerror or error}") from None


def read_block_runs(logs, swing_file, follower_file, channel_netlist, temp_c):
    """Passive channel parameters from the logs of the block and switch decks and their sweeps."""
    values = read_logs(logs, BLOCK_NAMES + SWITCH_NAMES)
    swing = read_columns(swing_file, 4)
    follower = read_columns(follower_file, 2)
    return parameters(values, values, swing, follower, read_joins(channel_netlist), temp_c)


def read_os_runs(logs, swing_file, channel_netlist, temp_c):
    """CTIA and stage parameters of the offset-storing channel from its block and stage decks."""
    values = read_logs(logs, CTIA_BLOCK_NAMES + RELEASE_NAMES + STAGE_NAMES)
    return os_parameters(values, read_columns(swing_file, 4), read_joins(channel_netlist), temp_c)


# Each kind of parameter file: its names and its check
KINDS = {
    "channel": (PARAMETER_NAMES, check),
    "ctia": (CTIA_PARAMETER_NAMES, check_ctia),
    "stage": (STAGE_PARAMETER_NAMES, check_stage),
}


def write_parameters(params, path, kind="channel"):
    names, checker = KINDS[kind]
    checker(params)
    lines = [f"{name} {params[name]:.9e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, kind="channel"):
    names, checker = KINDS[kind]
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise ModelParamError(f"cannot read {path}: {error.strerror or error}") from None
    params = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in names:
            raise ModelParamError(f"{path} line {number}: not a parameter and a value: {line.strip()!r}")
        if fields[0] in params:
            raise ModelParamError(f"{path} line {number}: {fields[0]} is given twice")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise ModelParamError(f"{path} line {number}: {fields[1]!r} is not a number") from None
    checker(params)
    return params
