"""Datasheet plots, drawn from the run folders that `signoff run signoff/ciera.toml` leaves."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ciera_measure.errors import MeasureError  # noqa: E402
from ciera_measure.raw import read_raw  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
CODE_LINE = re.compile(r"^\* code (\d): ((?:\d+\.\d+ ?)+) GHz$")


def wakeup(spec, label, png):
    waves = read_raw(spec / "wakeup" / "tt" / "wakeup.raw")
    t = waves["time"] * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    for core in range(4):
        v = waves[f"v(xdut.p{core})"] - waves[f"v(xdut.n{core})"]
        top.plot(t, v, lw=0.4, label=f"core {core}")
    top.set_ylabel("P - N (V)")
    top.legend(loc="lower right", fontsize=7, ncol=4)
    bottom.plot(t, waves["v(pd)"], lw=0.8, label="PD")
    bottom.plot(t, waves["v(ready)"], lw=0.8, label="READY")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=7)
    top.set_title(f"Wake-up, four cores, code 4, mid VTUNE\n{label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def tuning_table(post_log):
    """(code, frequencies at VTUNE 0, mid and VDD) from the tuning bench's printout."""
    rows = []
    for line in Path(post_log).read_text().splitlines():
        match = CODE_LINE.match(line.strip())
        if match:
            rows.append((int(match.group(1)), [float(x) for x in match.group(2).split()]))
    if len(rows) != 8 or any(len(freqs) != 3 for _, freqs in rows):
        raise MeasureError(f"{post_log}: expected eight codes of three frequencies")
    return rows


def tuning(spec, label, png):
    fig, axis = plt.subplots(figsize=(7, 4.2))
    for corner in CORNERS:
        rows = tuning_table(spec / "tuning" / corner / "post.log")
        codes = np.array([code for code, _ in rows])
        freqs = np.array([f for _, f in rows])
        line, = axis.plot(codes, freqs[:, 1], "o-", ms=3, lw=0.8, label=corner)
        axis.fill_between(codes, freqs[:, 2], freqs[:, 0], color=line.get_color(), alpha=0.15)
    axis.axhspan(2.40, 2.48, color="grey", alpha=0.15, lw=0)
    axis.set_xlabel("bank code")
    axis.set_ylabel("frequency (GHz)")
    axis.legend(fontsize=7)
    axis.set_title("Tuning, four cores: points at mid VTUNE, band from VTUNE = 0 (top) to VDD (bottom)\n" + label, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def phase_noise(spec, label, png):
    path = spec / "model" / "tt" / "phase_noise.csv"
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    offset = np.array([float(row["offset_hz"]) for row in rows])
    fig, axis = plt.subplots(figsize=(7, 4.2))
    for cores in ("1", "2", "4"):
        axis.semilogx(offset, [float(row[f"cores_{cores}"]) for row in rows],
                      label=f"{cores} core" + ("s" if cores != "1" else ""))
    axis.axvline(1e6, color="grey", lw=0.5)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Phase noise, Leeson estimate from the model\n" + label, fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/ciera/spec", help="signoff's spec folder")
    parser.add_argument("--run", required=True, help="names the run, e.g. 'CI clone of 1234abc'")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec = Path(arguments.spec)
    out = Path(arguments.out)
    try:
        wakeup(spec, f"wakeup bench, tt, extracted array, {arguments.run}", out / "wakeup.png")
        tuning(spec, f"tuning bench, extracted array, {arguments.run}", out / "tuning.png")
        phase_noise(spec, f"model bench, tt, {arguments.run}", out / "phase_noise.png")
    except (OSError, KeyError, MeasureError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
