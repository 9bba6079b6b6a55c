# Model parameter test cases
#
# Writes the model_* folders beside this file: ngspice-like logs of the block and switch decks with
# round values, an OTA sweep whose gain is 30000 + 20000 (out - 0.8 V) from 0.5 V to 2.5 V and 100
# outside, and a follower of gain 0.95 and offset 0.6 V that tops out at 3.1 V. The pedestal probes
# hold sr pedestals of 3.6, 2.1, 0.7, 0 and -0.2 mV and ss pedestals of 0.3, 0.2, 0, -0.1 and
# -0.25 mV, and the sr kick is -5.8 mV. The model_os_* folders hold the offset-storing build's
# logs: the same CTIA, a stage load of 1.4 pF, stage pedestals of 0.4, 0.3, 0.2, 0.1 and 0 mV at
# 0.85 to 1.6 V, a gain of 0.98, a reset level capped at 1.8 V, an output range of 0.43 to 3.17 V
# about vcm 2.2 V, and a CTIA kick of -1 mV read 2.5 us after az opened.
# Run: python3 tests/cases/model_cases.py

from pathlib import Path

cases = Path(__file__).resolve().parent

BLOCKS = {
    "tn_in_ff": 44.0, "tn_transfer_ff": 2.0, "tn_out_ff": 42.0, "tn_low_in_ff": 46.0,
    "tn_low_transfer_ff": 24.0, "tn_low_out_ff": 304.0, "ota_gm_us": 120.0,
    "ota_out_ff": 16.03, "ota_in_out_ff": 0.03, "ota_in_ff": 132.03, "cds_track_ff": 1030.0,
    "cds_held_ff": 915.0,
}
SR_PEDESTALS = ((0.85, 3.6e-3), (0.95, 2.1e-3), (1.1, 0.7e-3), (1.3, 0.0), (1.6, -0.2e-3))
SS_PEDESTALS = ((0.845, 0.3e-3), (0.945, 0.2e-3), (1.095, 0.0), (1.295, -0.1e-3), (1.595, -0.25e-3))


def pedestal_probes(order=range(5)):
    values = {}
    for k, index in enumerate(order, start=1):
        for switch, table in (("sr", SR_PEDESTALS), ("ss", SS_PEDESTALS)):
            level, pedestal = table[index]
            values[f"{switch}_level_{k}_v"] = level
            values[f"{switch}_held_{k}_v"] = level + pedestal
    return values


SWITCHES = {
    "release_in_closed_v": 0.9, "release_in_open_v": 0.9002, "release_t_closed_v": 0.9,
    "release_t_open_v": 0.9005, "kick_early_v": 0.8858, "kick_before_v": 0.886, "kick_after_v": 0.8804,
    "hr_max_v": 1.65, "hs_max_v": 2.48,
} | pedestal_probes()


def log(values, title, failed=()):
    lines = ["", "Note: No compatibility mode selected!", "", f"Circuit: {title}", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    for name, value in values.items():
        if name in failed:
            lines.append(f"meas tran {name} find v(x) at=1e-05 failed!")
        else:
            lines.append(f"{name:<20s}=  {value:.6e}")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


def swing():
    # inverting stage of gain 10 around 0.9 V: source, out, source, inn
    rows, inn, out = [], 0.9, 0.0
    while out < 3.0:
        rows.append((0.9 - (out - 0.9) / 10, out, 0.9 - (out - 0.9) / 10, inn))
        step = 0.01
        middle = out + step / 2
        gain = 30000 + 20000 * (middle - 0.8) if 0.5 <= middle <= 2.5 else 100
        out += step
        inn -= step / gain
    return "".join(f" {a:.10e}  {b:.10e}  {c:.10e}  {d:.10e} \n" for a, b, c, d in rows)


def follower():
    rows = []
    for k in range(221):
        level = 0.8 + 0.01 * k
        rows.append((level, min(0.6 + 0.95 * level, 3.1)))
    return "".join(f" {a:.10e}  {b:.10e} \n" for a, b in rows)


def write(folder, blocks=BLOCKS, switches=SWITCHES, failed=(), swing_text=None, follower_text=None):
    path = cases / folder
    path.mkdir(exist_ok=True)
    (path / "blocks.log").write_text(log(blocks, "channel blocks for the model parameters"))
    (path / "switches.log").write_text(log(switches, "channel switches for the model parameters", failed))
    (path / "ota_swing.txt").write_text(swing() if swing_text is None else swing_text)
    (path / "follower.txt").write_text(follower() if follower_text is None else follower_text)


write("model_good")
write("model_failed_measure", failed=("sr_held_4_v",))
write("model_pedestals_reversed", switches=SWITCHES | pedestal_probes(order=range(4, -1, -1)))
write("model_pedestals_one_level", switches=SWITCHES | {"sr_level_3_v": 0.95, "sr_held_3_v": 0.9507})
write("model_garbled", swing_text=swing().replace("e-01", "e-0l", 3))
write("model_negative_cap", blocks=BLOCKS | {"tn_transfer_ff": -2.0, "tn_low_transfer_ff": -24.0})


# Offset-storing build: CTIA blocks alone, the release, and the stage probes
STAGE_PEDESTALS = ((0.85, 0.4e-3), (0.95, 0.3e-3), (1.1, 0.2e-3), (1.3, 0.1e-3), (1.6, 0.0))
STAGE_GAIN = 0.98
CAP_MAX = 1.8


def stage_pedestal(level):
    for (low, low_value), (high, high_value) in zip(STAGE_PEDESTALS, STAGE_PEDESTALS[1:]):
        if low <= level <= high:
            return low_value + (high_value - low_value) * (level - low) / (high - low)
    raise ValueError(level)


def stage_probes(order=range(5)):
    values = {}
    for k, index in enumerate(order, start=1):
        level, pedestal = STAGE_PEDESTALS[index]
        values[f"stage_level_{k}_v"] = level
        values[f"stage_out_{k}_v"] = pedestal
    return values


STAGE = {
    "stage_load_ff": 1400.0, "gain_start_v": 1.0, "gain_end_v": 1.2,
    "gain_out_v": STAGE_GAIN * 0.2 + stage_pedestal(1.2), "out_low_v": 0.43, "out_high_v": 3.17,
    "capped_end_v": 1.6, "capped_out_v": STAGE_GAIN * (1.6 - CAP_MAX) + stage_pedestal(1.6), "vcm_v": 2.2,
    "kick_v": -1e-3, "kick_delay_us": 2.5,
} | stage_probes()
CTIA_BLOCKS = {name: value for name, value in BLOCKS.items() if not name.startswith("cds_")}
RELEASE = {name: value for name, value in SWITCHES.items() if name.startswith("release_")}


def write_os(folder, stage=STAGE, failed=()):
    path = cases / folder
    path.mkdir(exist_ok=True)
    (path / "blocks.log").write_text(log(CTIA_BLOCKS, "CTIA blocks for the model parameters"))
    (path / "switches.log").write_text(log(RELEASE, "CTIA switches for the model parameters"))
    (path / "cds_os.log").write_text(log(stage, "offset-storing stage for the model parameters", failed))
    (path / "ota_swing.txt").write_text(swing())


write_os("model_os_good")
write_os("model_os_reversed", stage=STAGE | stage_probes(order=range(4, -1, -1)))
write_os("model_os_failed_measure", failed=("capped_out_v",))
write_os("model_os_no_ramp", stage=STAGE | {"gain_end_v": 1.0})
