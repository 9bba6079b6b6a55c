# Crossing summary cases

import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CORNERS = ("cold_a", "hot_b")
SAMPLES = 3

# Figures of each corner, chosen so that the worst corner differs from figure to figure
FIGURES = {
    "cold_a": {"read_noise_mv": 5.5, "snr": 30.0, "cds_mv": 180.0, "dark_mv": 8.5, "inl_pct": 0.01,
               "pm_deg": 67.5, "low_gain_mv": 150.0, "overload_mv": 320.0, "high_gain_mv": 290.0,
               "power_uw": 64.0},
    "hot_b": {"read_noise_mv": 6.2, "snr": 31.0, "cds_mv": 220.0, "dark_mv": 1.5, "inl_pct": 0.02,
              "pm_deg": 69.0, "low_gain_mv": 160.0, "overload_mv": 800.0, "high_gain_mv": 140.0,
              "power_uw": 79.0},
}

# Mismatch samples: gain 10, 11 and 12 mV/pA give sigma/mean 1/11; the worst dark is 4 mV
GAIN_SAMPLES = {"cold_a": (10.0, 11.0, 12.0), "hot_b": (11.0, 11.0, 11.0)}
DARK_SAMPLES = {"cold_a": (1.0, 4.0, 2.0), "hot_b": (3.0, 0.5, 2.5)}

LOG_HEAD = "Circuit: * run\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LOG_HEAD + "".join(f"{name} = {value:.10e}\n" for name, value in lines))


def good(folder):
    def spec(bench):
        return folder / bench / "spec" / bench

    for corner in CORNERS:
        values = FIGURES[corner]
        write(spec("signal") / corner / "run.log", [("cds_mv", values["cds_mv"])])
        write(spec("signal") / corner / "post.log", [("read_noise_mv", values["read_noise_mv"]),
                                                      ("snr", values["snr"])])
        write(spec("dark") / corner / "run.log", [("cds_mv", values["dark_mv"])])
        write(spec("linearity") / corner / "post.log", [("inl_pct", values["inl_pct"])])
        write(spec("stability") / corner / "run.log", [("pm_deg", values["pm_deg"])])
        write(spec("frame") / corner / "run.log", [(name, values[name]) for name in
                                                   ("low_gain_mv", "overload_mv", "high_gain_mv", "power_uw")])
        for index in range(SAMPLES):
            write(spec("gain") / f"{corner}_sample_{index + 1}" / "run.log",
                  [("dark_mv", DARK_SAMPLES[corner][index]), ("gain_mv_per_pa", GAIN_SAMPLES[corner][index])])


def main():
    for name in ("crossings_good", "crossings_missing_sample", "crossings_failed_measure", "crossings_garbled"):
        shutil.rmtree(HERE / name, ignore_errors=True)
        good(HERE / name)

    # Take away one sample of one corner
    shutil.rmtree(HERE / "crossings_missing_sample" / "gain" / "spec" / "gain" / "hot_b_sample_2")

    # Fail the power measure of one frame
    frame = HERE / "crossings_failed_measure" / "frame" / "spec" / "frame" / "hot_b" / "run.log"
    frame.write_text(frame.read_text().replace("power_uw = 7.9000000000e+01\n",
                                               "Error: measure  power_uw  :failed!\npower_uw = 7.9000000000e+01\n"))

    # Garble the SNR of one corner
    post = HERE / "crossings_garbled" / "signal" / "spec" / "signal" / "cold_a" / "post.log"
    post.write_text(post.read_text().replace("snr = 3.0000000000e+01", "snr = 3.00000O0000e+01"))
    print("crossing cases written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
