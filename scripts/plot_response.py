"""Plot the resonator's bandpass response."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from korq import resonator  # noqa: E402

CAP_NAMES = ("cin", "ca", "cq", "ci1", "cb", "ci2", "cn1", "cn2")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S.*?)\s*$")
BAND = (100e3, 1.5e6)


def read_caps(path):
    """Capacitors from model_q_caps.txt: a header and one row, cin ca cq ci1 cb ci2 cn1 cn2."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].lstrip("# ").split()[:8] != list(CAP_NAMES):
        raise ValueError(f"{path}: line 1 is not the header '# {' '.join(CAP_NAMES)} ...'")
    if len(lines) != 2:
        raise ValueError(f"{path}: expected one row of capacitors, found {len(lines) - 1}")
    try:
        values = [float(field) for field in lines[1].split()]
    except ValueError:
        raise ValueError(f"{path}: line 2 is not numeric") from None
    if len(values) != len(CAP_NAMES):
        raise ValueError(f"{path}: line 2 holds {len(values)} values, expected {len(CAP_NAMES)}")
    if not all(0 <= value < 1e-9 for value in values):
        raise ValueError(f"{path}: a capacitor lies outside 0 to 1 nF (are they in farads?)")
    return resonator.Capacitors(**dict(zip(CAP_NAMES, values)))


def read_figures(path):
    """The values printed under each name in a run's log of name = value lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(match[2])
    return figures


def amplifier(figures, index, path):
    """The Amplifier of OTA index from gainN_db, settleN and an optional settle_holdN."""
    values = []
    for name in (f"gain{index}_db", f"settle{index}", f"settle_hold{index}"):
        texts = figures.get(name, ["0"] if name.startswith("settle_hold") else [])
        if len(texts) != 1:
            raise ValueError(f"{path}: {len(texts)} '{name} = ...' lines, expected one")
        try:
            values.append(float(texts[0]))
        except ValueError:
            raise ValueError(f"{path}: {name} = {texts[0]} is not a number") from None
    return resonator.Amplifier(gain=10 ** (values[0] / 20), settle=values[1], settle_hold=values[2])


def read_points(path):
    """Transistor points: a CSV with header frequency_hz,gain (V/V) or frequency_hz,gain_db."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not rows or rows[0] not in (["frequency_hz", "gain"], ["frequency_hz", "gain_db"]):
        raise ValueError(f"{path}: line 1 is not the header 'frequency_hz,gain' or 'frequency_hz,gain_db'")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:] if row], dtype=float).reshape(-1, 2)
    except ValueError:
        raise ValueError(f"{path}: a row is not two numbers") from None
    if len(data) == 0 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no finite points")
    if rows[0][1] == "gain":
        if np.any(data[:, 1] <= 0):
            raise ValueError(f"{path}: a gain in V/V is not positive")
        data[:, 1] = 20 * np.log10(data[:, 1])
    return data


def band_edges(frequency, gain_db, peak):
    """The -3 dB frequencies either side of the peak index, interpolated."""
    level = gain_db[peak] - 3
    low = np.nonzero(gain_db[:peak] < level)[0]
    high = np.nonzero(gain_db[peak:] < level)[0]
    if low.size == 0 or high.size == 0:
        raise ValueError("the -3 dB points lie outside 100 kHz to 1.5 MHz")
    below, above = slice(low[-1], low[-1] + 2), slice(peak + high[0] - 1, peak + high[0] + 1)
    return (np.interp(level, gain_db[below], frequency[below]),
            np.interp(level, gain_db[above][::-1], frequency[above][::-1]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandpass response of the behavioural model at a run's capacitors")
    parser.add_argument("caps", help="model_q_caps.txt of a model_q run")
    parser.add_argument("figures", help="the run's printed figures, name = value lines (command.log)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("run", help="run description for the footer")
    parser.add_argument("--points", help="transistor points, CSV frequency_hz,gain (V/V) or frequency_hz,gain_db")
    parser.add_argument("--fclk", type=float, default=8e6, help="clock frequency in Hz (default 8e6)")
    args = parser.parse_args(argv)
    try:
        caps = read_caps(args.caps)
        figures = read_figures(args.figures)
        amplifiers = [amplifier(figures, index, args.figures) for index in (1, 2)]
        points = read_points(args.points) if args.points else None
        f0_pole, q_pole = resonator.predict(caps, args.fclk, *amplifiers)
        frequency = np.linspace(*BAND, 5601)
        gain_db = 20 * np.log10(np.abs(resonator.response(caps, frequency, args.fclk, *amplifiers)))
        peak = int(np.argmax(gain_db))
        f_low, f_high = band_edges(frequency, gain_db, peak)
    except ValueError as error:
        print(f"plot_response: {error}", file=sys.stderr)
        return 1
    f_peak, peak_db = frequency[peak], gain_db[peak]

    fig, ax = plt.subplots(figsize=(6, 3.5), dpi=100)
    ax.plot(frequency / 1e3, gain_db, lw=1.2, color="C0", label="model, V1 at the end of phi2")
    if points is not None:
        ax.plot(points[:, 0] / 1e3, points[:, 1], "o", ms=4, mfc="none", color="C1", label="transistor points")
    # mark the peak and the -3 dB band
    ax.axvline(f_peak / 1e3, lw=0.6, ls=":", color="C3")
    ax.plot([f_low / 1e3, f_high / 1e3], [peak_db - 3] * 2, "|-", lw=1, ms=8, color="C3",
            label=f"-3 dB: {f_low / 1e3:.1f} to {f_high / 1e3:.1f} kHz")
    ax.annotate(f"peak {f_peak / 1e3:.1f} kHz, {peak_db:.1f} dB", (f_high / 1e3, peak_db), xytext=(6, 0),
                textcoords="offset points", fontsize=7, color="C3", va="center")
    ax.set_xlim(BAND[0] / 1e3, BAND[1] / 1e3)
    ax.set_ylim(max(gain_db.min(), peak_db - 40) - 2, peak_db + 4)
    ax.set_xlabel("frequency (kHz)", fontsize=8)
    ax.set_ylabel("|V1 / vin| (dB)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3, lw=0.4)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Bandpass response at the mid codes, fclk {args.fclk / 1e6:g} MHz: "
                 f"pole f0 {f0_pole / 1e3:.1f} kHz, Q {q_pole:.3f}", fontsize=8)
    fig.text(0.01, 0.01, f"generated by scripts/plot_response.py from {args.run}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(args.output)

    print(f"f0_pole_hz = {f0_pole:.6g}")
    print(f"q_pole = {q_pole:.5g}")
    print(f"peak_hz = {f_peak:.6g}")
    print(f"peak_gain_db = {peak_db:.4g}")
    print(f"f_low_3db_hz = {f_low:.6g}")
    print(f"f_high_3db_hz = {f_high:.6g}")
    print(f"q_3db = {f_peak / (f_high - f_low):.5g}")
    print(f"plot_response: written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
