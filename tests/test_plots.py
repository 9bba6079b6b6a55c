# Datasheet plot input tests

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from readout import ReadoutError
from readout.noise_budget import main as budget_main
from readout.plots import FRAME_VECTORS, read_csv, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests" / "cases" / "noise_budget_good"


def write_frame(path, rows=5):
    time = np.linspace(0, 64e-6, rows)
    header = " ".join(f"{field:<18s}" for name in FRAME_VECTORS for field in ("time", name))
    body = [" ".join(f"{t:.10e} {0.9 + index * 0.01 + t:.10e}" for index in range(len(FRAME_VECTORS)))
            for t in time]
    path.write_text(header + "\n" + "\n".join(body) + "\n")


def run_plots(run, model, out):
    print(f"plots of {run.name} and {model.name}")
    return subprocess.run([sys.executable, "-m", "readout.plots", "--run", str(run), "--model", str(model),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(GOOD, folder)
    assert budget_main([str(folder)]) == 0
    write_frame(folder / "frame.txt")
    return folder


def test_wrdata_columns_are_named_and_paired(tmp_path):
    path = tmp_path / "frame.txt"
    write_frame(path)
    time, vectors = read_wrdata(path, FRAME_VECTORS)
    assert time[-1] == pytest.approx(64e-6)
    assert vectors["v(xch.hr)"][0] == pytest.approx(0.91)
    assert vectors["v(ss)"][0] == pytest.approx(0.97)
    with pytest.raises(ReadoutError, match="columns"):
        read_wrdata(path, tuple(reversed(FRAME_VECTORS)))


def test_csv_needs_its_columns_and_numbers(tmp_path):
    path = tmp_path / "n_int.csv"
    path.write_text("n_int,iph_pa,cds_mv\n10,20,99.5\n20,20,199\n")
    assert read_csv(path, ("n_int", "iph_pa", "cds_mv"))["cds_mv"] == pytest.approx([99.5, 199])
    with pytest.raises(ReadoutError, match="no column"):
        read_csv(path, ("gain",))
    path.write_text("n_int,iph_pa,cds_mv\n10,20,nine\n")
    with pytest.raises(ReadoutError, match="not a number"):
        read_csv(path, ("n_int", "iph_pa", "cds_mv"))


def test_missing_model_records_fail_after_the_run_plots(run, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    done = run_plots(run, tmp_path / "no_model", out)
    assert done.returncode == 1
    assert "transfer.csv" in done.stderr and "n_int.csv" in done.stderr
    assert (out / "frame.png").stat().st_size > 0 and (out / "noise_spectrum.png").stat().st_size > 0


def test_model_records_are_drawn(run, tmp_path):
    model = tmp_path / "model"
    model.mkdir()
    (model / "transfer.csv").write_text("gain,iph_pa,cds_mv\nhigh,10,100\nhigh,20,200\nlow,100,80\nlow,300,240\n")
    (model / "n_int.csv").write_text("n_int,iph_pa,cds_mv\n10,20,100\n20,20,200\n")
    out = tmp_path / "out"
    out.mkdir()
    done = run_plots(run, model, out)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["frame.png", "n_int.png", "noise_spectrum.png",
                                                           "transfer.png"]
