"""Plot the OTA loop gain's Bode plot."""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CASES = ("OTA1 integrating", "OTA1 holding", "OTA2 integrating", "OTA2 holding")
HEADER = ["frequency"] + [name for k in range(1, 5) for name in (f"a{k}", f"a{k}", f"t{k}", f"t{k}")]
# skip frequencies below this, where the bench's DC servo chokes still act
START_HZ = 1e3


def read_bode(path):
    """Frequencies and the four loop gains tK from ngspice's wrdata of ota_ac_ac.cir."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: line 1 is not the header '{' '.join(HEADER)}'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
        if len(values) != len(HEADER) or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}: line {number} does not hold {len(HEADER)} finite numbers")
        rows.append(values)
    data = np.array(rows).reshape(-1, len(HEADER))
    keep = data[:, 0] >= START_HZ
    if keep.sum() < 10 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise, with at least 10 points from {START_HZ:g} Hz")
    loops = [data[keep, 3 + 4 * k] + 1j * data[keep, 4 + 4 * k] for k in range(4)]
    return data[keep, 0], loops


def falling_crossing(frequency, values, level):
    """First frequency where values fall through level, interpolated in log frequency; None if none."""
    index = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if index.size == 0:
        return None
    pair = slice(index[0], index[0] + 2)
    return 10 ** np.interp(level, values[pair][::-1], np.log10(frequency[pair])[::-1])


def margins(frequency, loop):
    """Magnitude (dB), unwrapped phase (deg), crossover, phase margin, -180 deg frequency, gain margin."""
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain phase at {frequency[0]:g} Hz is {phase[0]:.0f} deg, not near its DC value 0")
    crossover = falling_crossing(frequency, magnitude, 0.0)
    if crossover is None:
        raise ValueError("the loop gain never falls through 0 dB")
    log_frequency = np.log10(frequency)
    phase_margin = 180 + np.interp(math.log10(crossover), log_frequency, phase)
    inversion = falling_crossing(frequency, phase, -180.0)
    gain_margin = None if inversion is None else -np.interp(math.log10(inversion), log_frequency, magnitude)
    return magnitude, phase, crossover, phase_margin, inversion, gain_margin


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bode plot of the OTA loop gain at the filter's feedback factor")
    parser.add_argument("bode", help="ota_ac_bode.txt of an ota_ac run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("run", help="run description for the footer")
    args = parser.parse_args(argv)
    try:
        frequency, loops = read_bode(args.bode)
        results = [margins(frequency, loop) for loop in loops]
    except ValueError as error:
        print(f"plot_bode: {error}", file=sys.stderr)
        return 1
    worst = min(range(4), key=lambda k: results[k][3])
    magnitude, phase, crossover, phase_margin, inversion, gain_margin = results[worst]
    top = frequency[-1]
    top_text = f"{top / 1e9:g} GHz" if top >= 1e9 else f"{top / 1e6:g} MHz"
    if gain_margin is None:
        gain_text = f"no -180 deg crossing below {top_text}"
    else:
        gain_text = f"gain margin {gain_margin:.1f} dB at {inversion / 1e6:.4g} MHz"

    fig, (ax_magnitude, ax_phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.5), dpi=100)
    for k, (other_magnitude, other_phase, *_) in enumerate(results):
        if k != worst:
            ax_magnitude.semilogx(frequency, other_magnitude, lw=0.8, color="0.75")
            ax_phase.semilogx(frequency, other_phase, lw=0.8, color="0.75")
    ax_magnitude.semilogx(frequency, magnitude, lw=1.2, color="C0",
                          label=f"case {worst + 1}: {CASES[worst]} (least margin)")
    ax_phase.semilogx(frequency, phase, lw=1.2, color="C0")
    # mark the crossover, the phase margin and the -180 deg crossing
    ax_magnitude.axhline(0, lw=0.6, color="k")
    ax_phase.axhline(-180, lw=0.6, color="k")
    for ax in (ax_magnitude, ax_phase):
        ax.axvline(crossover, lw=0.6, ls=":", color="C3")
        ax.grid(alpha=0.3, which="both", lw=0.4)
        ax.tick_params(labelsize=7)
    ax_phase.plot([crossover, crossover], [phase_margin - 180, -180], lw=2, color="C3")
    ax_phase.annotate(f"PM {phase_margin:.1f} deg", (crossover, (phase_margin - 360) / 2), xytext=(-4, 0),
                      textcoords="offset points", fontsize=7, color="C3", ha="right", va="center")
    if gain_margin is not None:
        ax_magnitude.plot([inversion, inversion], [0, -gain_margin], lw=2, color="C2")
        ax_magnitude.annotate(f"GM {gain_margin:.1f} dB", (inversion, -gain_margin), xytext=(4, -10),
                              textcoords="offset points", fontsize=7, color="C2")
    ax_magnitude.set_ylabel("|T| (dB)", fontsize=8)
    ax_phase.set_ylabel("phase (deg)", fontsize=8)
    ax_phase.set_xlabel("frequency (Hz)", fontsize=8)
    ax_phase.set_ylim(min(-200, phase.min() - 10), max(20, phase.max() + 10))
    ax_phase.set_xlim(frequency[0], top)
    ax_magnitude.legend(fontsize=6, loc="lower left")
    ax_magnitude.set_title(f"OTA loop gain: crossover {crossover / 1e6:.4g} MHz, PM {phase_margin:.1f} deg; "
                           f"{gain_text}", fontsize=8)
    fig.text(0.01, 0.01, f"generated by scripts/plot_bode.py from {args.run}; grey: the other three load cases",
             fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1), h_pad=0.3)
    fig.savefig(args.output)

    for k, (_, _, case_crossover, case_phase_margin, _, case_gain_margin) in enumerate(results, start=1):
        print(f"case{k}_crossover_hz = {case_crossover:.5g}")
        print(f"case{k}_phase_margin_deg = {case_phase_margin:.4g}")
        print(f"case{k}_gain_margin_db = {'none' if case_gain_margin is None else f'{case_gain_margin:.4g}'}")
    print(f"worst_case = {worst + 1}")
    print(f"crossover_hz = {crossover:.5g}")
    print(f"phase_margin_deg = {phase_margin:.4g}")
    print(f"gain_margin_db = {'none' if gain_margin is None else f'{gain_margin:.4g}'}")
    print(f"plot_bode: {gain_text}; written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
