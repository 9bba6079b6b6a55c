# Datasheet plots

import argparse
import csv
import io
import sys
from pathlib import Path

import numpy as np

from readout import ReadoutError
from readout.cds_noise import weight
from readout.wrdata import read_vectors

FRAME_VECTORS = ("v(xch.out)", "v(xch.hr)", "v(xch.hs)", "cds", "v(rst)", "v(gain)", "v(sr)", "v(ss)")
SPECTRUM_GROUPS = ("input_pair", "folding_sinks", "pmos_mirror", "bias", "bench_rref")
GROUP_LABELS = {
    "input_pair": "input pair",
    "folding_sinks": "folding sinks",
    "pmos_mirror": "PMOS mirror",
    "bias": "bias",
    "bench_rref": "bench Rref",
}
WIDTH_IN = 8.0
DPI = 100


class PlotError(ReadoutError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file with vector names, one (time, value) pair per vector."""
    return read_vectors(path, names, header="required", min_rows=2)


def read_csv(path, columns, text_columns=()):
    """Named columns of a CSV file, numeric except text_columns."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    if not rows:
        raise PlotError(f"{path} is empty")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in tuple(columns) + tuple(text_columns) if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {missing[0]!r} in {','.join(header)}")
    data = {name: [] for name in header}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(header):
            raise PlotError(f"{path} line {number}: {len(row)} fields, expected {len(header)}")
        for name, field in zip(header, row):
            if name in text_columns:
                data[name].append(field.strip())
                continue
            try:
                data[name].append(float(field))
            except ValueError:
                raise PlotError(f"{path} line {number}: {name} is not a number: {field!r}") from None
    if not data[header[0]]:
        raise PlotError(f"{path} holds no rows")
    table = {name: np.array(values) for name, values in data.items()}
    for name in text_columns:
        if any(not value for value in table[name]):
            raise PlotError(f"{path}: a {name} field is empty")
    if not all(np.all(np.isfinite(table[name])) for name in columns):
        raise PlotError(f"{path}: a value is not finite")
    return table


def _figure(plt, rows, height_in):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height_in), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def _save(figure, path):
    from PIL import Image

    # write an indexed PNG, a third of the size of the full-colour one
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    print(f"wrote {path}")


def plot_frame(plt, run, out):
    time, vectors = read_wrdata(run / "frame.txt", FRAME_VECTORS)
    us = time * 1e6
    figure, (ctia, cds, drives) = _figure(plt, 3, 6.0)

    ctia.plot(us, vectors["v(xch.out)"], label="out (CTIA)")
    ctia.plot(us, vectors["v(xch.hr)"], "--", label="hr")
    ctia.plot(us, vectors["v(xch.hs)"], ":", label="hs")
    ctia.set_ylabel("V")
    ctia.legend(loc="upper left", fontsize=8)

    cds.plot(us, 1e3 * vectors["cds"], color="k")
    cds.set_ylabel("outs - outr (mV)")

    # stack the vddd drives so that the edges can be told apart
    for offset, name in enumerate(("v(rst)", "v(gain)", "v(sr)", "v(ss)")):
        level = vectors[name] / max(np.max(vectors[name]), 1e-9)
        drives.plot(us, level + 1.5 * (3 - offset))
        drives.text(us[-1], 1.5 * (3 - offset) + 0.3, name[2:-1], ha="right", fontsize=8)
    drives.set_yticks([])
    drives.set_ylabel("drives")
    drives.set_xlabel("time (us)")

    figure.suptitle("High-gain frame at 20 pA, tt, extracted OTA and T-network", fontsize=10)
    _save(figure, out / "frame.png")
    plt.close(figure)


def plot_spectrum(plt, run, out):
    table = read_csv(run / "spectra.csv", ("frequency_hz", "ts_s", "onoise_spectrum") + SPECTRUM_GROUPS)
    freq = table["frequency_hz"]
    ts = table["ts_s"][0]
    figure, (density, cds) = _figure(plt, 2, 5.5)

    density.loglog(freq, 1e6 * table["onoise_spectrum"], color="k", label="total")
    for group in SPECTRUM_GROUPS:
        density.loglog(freq, 1e6 * table[group], label=GROUP_LABELS[group], linewidth=1)
    density.set_ylabel("uV/rtHz at outs")
    density.legend(loc="lower left", fontsize=8, ncol=3)
    density.grid(True, which="major", alpha=0.3)

    # cumulative CDS-weighted rms on a grid that resolves every period of the weight
    fine = np.unique(np.concatenate([np.geomspace(freq[0], freq[-1], 4000),
                                     np.arange(freq[0], freq[-1], 1 / (16 * ts))]))
    power = np.exp(np.interp(np.log(fine), np.log(freq), 2 * np.log(table["onoise_spectrum"])))
    weighted = power * weight(fine, ts)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(fine))])
    step = max(fine.size // 4000, 1)
    cds.semilogx(fine[::step], 1e3 * np.sqrt(cumulative[::step]), color="k")
    cds.set_ylabel("CDS rms below f (mV)")
    cds.set_xlabel("frequency (Hz)")
    cds.grid(True, which="major", alpha=0.3)
    low = fine < 20 / ts
    weights = cds.twinx()
    weights.semilogx(fine[low], weight(fine[low], ts), color="tab:red", linewidth=0.5, alpha=0.6)
    weights.set_ylabel("|2 sin(pi f Ts)|^2", color="tab:red")
    weights.set_ylim(0, 8)

    figure.suptitle(f"Noise at outs (estimate from .noise), tt, extracted, Ts = {ts * 1e6:g} us", fontsize=10)
    _save(figure, out / "noise_spectrum.png")
    plt.close(figure)


def plot_transfer(plt, model, out):
    table = read_csv(model / "transfer.csv", ("iph_pa", "cds_mv"), text_columns=("gain",))
    figure, (axis,) = _figure(plt, 1, 3.5)
    for gain in np.unique(table["gain"]):
        chosen = table["gain"] == gain
        order = np.argsort(table["iph_pa"][chosen])
        axis.plot(table["iph_pa"][chosen][order], table["cds_mv"][chosen][order], "o-",
                  label=f"{gain} gain" if gain in ("high", "low") else f"gain {gain}")
    axis.set_xlabel("photocurrent (pA)")
    axis.set_ylabel("CDS output (mV)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.suptitle("Transfer over 20 us, channel model", fontsize=10)
    _save(figure, out / "transfer.png")
    plt.close(figure)


def plot_n_int(plt, model, out):
    table = read_csv(model / "n_int.csv", ("n_int", "iph_pa", "cds_mv"))
    figure, (axis,) = _figure(plt, 1, 3.5)
    for current in np.unique(table["iph_pa"]):
        chosen = table["iph_pa"] == current
        order = np.argsort(table["n_int"][chosen])
        axis.plot(table["n_int"][chosen][order], table["cds_mv"][chosen][order], "o-", label=f"{current:g} pA")
    axis.set_xlabel("n_int (cycles of 1 us)")
    axis.set_ylabel("CDS output (mV)")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.suptitle("CDS output against integration time, channel model", fontsize=10)
    _save(figure, out / "n_int.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m readout.plots", description="Draw the datasheet plots.")
    parser.add_argument("--run", type=Path, default=Path("build/noise_budget/spec/noise_budget/tt"),
                        help="noise_budget run folder with frame.txt and spectra.csv")
    parser.add_argument("--model", type=Path, default=Path("build/model"),
                        help="folder with the model's transfer.csv and n_int.csv")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw every plot that has its data, then report the rest
    failures = []
    for plot, source in ((plot_frame, arguments.run), (plot_spectrum, arguments.run),
                         (plot_transfer, arguments.model), (plot_n_int, arguments.model)):
        try:
            plot(plt, source, arguments.out)
        except ReadoutError as error:
            failures.append(str(error))
    for failure in failures:
        print(f"readout.plots: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
