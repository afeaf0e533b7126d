"""Writes the datasheet plots doc/twotone_tt.png and doc/iip3.png.

Generated files: run `make plots` after `make sim BENCH=twotone CORNER=tt` and `make recorded`.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import waveform  # noqa: E402

START = 30e-9
WINDOW = 100e-9


def figures(path, key, corner="tt"):
    """(key value, {name: value}) for each run line of a recorded text file at one corner."""
    rows = []
    for line in Path(path).read_text().splitlines():
        match = re.search(rf"{key}=(-?[\d.]+)", line)
        if not match or line.startswith("#") or line.startswith("row") or f" {corner} " not in line:
            continue
        values = dict(re.findall(r"(\w+)=(-?[\d.e+-]+)", line.split(":", 1)[1]))
        rows.append((float(match.group(1)), {name: float(value) for name, value in values.items()}))
    if not rows:
        raise SystemExit(f"{path}: no runs with {key}")
    return sorted(rows)


def spectrum(dump, out):
    wave = waveform.load(dump, ["vif"])
    first, count = wave.window(START, WINDOW)
    vif = wave.column("vif")[first:first + count]
    amplitude = 2.0 / count * np.abs(np.fft.rfft(vif))
    frequency = np.fft.rfftfreq(count, wave.step)
    keep = (frequency > 0) & (frequency <= 100e6)
    fig, axis = plt.subplots(figsize=(5, 3))
    axis.stem(frequency[keep] / 1e6, 20 * np.log10(amplitude[keep] + 1e-12), bottom=-160, basefmt=" ")
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("differential IF (dBV)")
    axis.set_title("Two -25 dBm tones at LO+20 and LO+30 MHz, tt, extracted core", fontsize=8)
    axis.set_ylim(-140, 0)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def iip3(trim_file, level_file, out):
    trim = figures(trim_file, "trim_code")
    level = figures(level_file, "p_tone_dbm")
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 3))
    left.plot([code for code, _ in trim], [run["iip3_dbm"] for _, run in trim], "o-", label="IIP3 (dBm)")
    left.plot([code for code, _ in trim], [run["gain_db"] for _, run in trim], "s-", label="gain (dB)")
    left.set_xlabel("trim code")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.plot([p for p, _ in level], [run["iip3_dbm"] for _, run in level], "o-")
    right.set_xlabel("tone level (dBm)")
    right.set_ylabel("IIP3 (dBm)")
    right.grid(alpha=0.3)
    fig.suptitle("tt, schematic (runs/trim_sweep.txt, runs/level.txt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    spectrum(sys.argv[1], ROOT / "doc" / "twotone_tt.png")
    iip3(ROOT / "runs" / "trim_sweep.txt", ROOT / "runs" / "level.txt", ROOT / "doc" / "iip3.png")
