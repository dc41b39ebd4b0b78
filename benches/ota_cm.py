"""korq_ota common-mode loop gain and settling."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import deckrun  # noqa: E402
from korq import loop, waves  # noqa: E402

TOLERANCE = 1e-3
# every disturbance must reach this, or the stimulus is wrong
LEAST_PEAK = 0.1
# ota_cm_tran.cir's disturbance trains, in clocks: first pulse, spacing and
# count. The spacing puts consecutive pulses T/8 apart in the clock, so that
# eight pulses visit every eighth of it; the signs alternate, and the second
# eight take the opposite sign at each position. The refresh's start-up drift
# falls about 15% a clock; in the worst tt mismatch sample it was still
# 0.128 mV a clock at clock 12, over what TAIL_SHARE allows, and is about
# 0.09 mV at clock 14
FIRST, SPACING, PULSES = 14, 2.125, 16
POSITIONS = 8
EDGE, WIDTH = 0.1e-9, 0.8e-9
# pulse amplitude (mA) for OTA1 and OTA2, each sized for its load
AMPLITUDE = {1: 0.40, 2: 0.45}
# each disturbance is judged over two clocks
WINDOW = 2
# the drift that the disturbance before may still carry into a window, as a
# share of the tolerance; more fails the bench, since the window is not clear
TAIL_SHARE = 0.25
# the differential output (V) of each run of ota_cm_tran.cir, with words for
# the log; a held level more than HELD_SLACK away fails the bench. Each run
# holds one pair of OTAs, since ngspice's time a copy grows with the size of
# the circuit
LEVELS = {"rest": (0.0, "at rest"), "high": (0.6, "+0.3 V a side"), "low": (-0.6, "-0.3 V a side")}
HELD_SLACK = 0.05
# korq_clkgen runs with the OTAs, undisturbed, for CAPTURE clocks; the
# disturbed runs play its phases back and repeat the period from CAPTURE_START
# clocks (a quiet instant: the phases switch near 0.0 and 0.5 of a clock), as
# the clock generator's own edges took about three fifths of their time
CAPTURE, CAPTURE_START = 3.5, 2.25
PHASES = ("r1", "r1b", "r2", "r2b")
CLOCK_GENERATOR = ("vclk clk_src 0 pulse(0 {vdd} {0.5*tper} 1n 1n {0.5*tper-1n} {tper})",
                   "vrst rst_src 0 0", "rclk clk_src clk 200", "rrst rst_src rst 1k",
                   "xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen")


def sign(pulse):
    return -1 if (pulse + pulse // POSITIONS) % 2 else 1


def starts(period):
    return [(FIRST + SPACING * pulse) * period for pulse in range(PULSES)]


def train(ota, period, amplitude):
    """The PWL source line of one OTA's disturbance waveform (1 V a mA), with
    one amplitude (mA) or one for each eighth of a clock."""
    if np.isscalar(amplitude):
        amplitude = [amplitude] * POSITIONS
    points = [(0.0, 0.0)]
    for pulse, start in enumerate(starts(period)):
        level = sign(pulse) * amplitude[pulse % POSITIONS]
        points += [(start, 0.0), (start + EDGE, level), (start + EDGE + WIDTH, level),
                   (start + 2 * EDGE + WIDTH, 0.0)]
    text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"vq{ota} wq{ota} 0 pwl({text})"


# ota_cm_ac.cir's load cases, in its order
CASES = ("OTA1 integrating", "OTA1 holding", "OTA2 integrating", "OTA2 holding",
         "OTA1 integrating, 0.5 V differential")
# the loop's two breaks: the net cut, then its far side, the channel nets of
# the devices whose gate moves across, and how many such devices there are
BREAKS = {"g": ("gb", {"fp", "fn"}, 2), "x": ("xb", {"ct"}, 1)}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8$")


def broken_loop(netlist, path):
    """Write korq_ota_loop, signoff's korq_ota with its common-mode loop cut
    at g (the gates of the common-mode sinks MGP and MGN across the break,
    the diode MD left on g) and at x (the comparison pair's x-side gate
    across, the follower left on x); both sides of each cut are ports."""
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+korq_ota\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise RuntimeError(f"{netlist}: no korq_ota subcircuit")
    lines = match.group(0).split("\n")
    lines[0] = re.sub(r"korq_ota", "korq_ota_loop", lines[0], count=1) + " g gb x xb"
    moved = {net: 0 for net in BREAKS}
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or not MOS.match(words[5]):
            continue
        for net, (far, channel, _) in BREAKS.items():
            if words[2] == net and {words[1], words[3]} & channel:
                words[2] = far
                moved[net] += 1
                lines[number] = " ".join(words)
    for net, (_, channel, count) in BREAKS.items():
        if moved[net] != count:
            raise RuntimeError(f"{netlist}: {moved[net]} devices with gate {net} on "
                               f"{'/'.join(sorted(channel))}, {count} expected")
    with open(path, "w") as handle:
        handle.write("* korq_ota with its common-mode loop cut at g and at x, written by benches/ota_cm.py\n")
        handle.write("\n".join(lines) + "\n")


def loop_gain(env, workdir):
    """The common-mode loop gain of each load case as a return ratio at g and
    at x; prints the phase margin and crossover of each."""
    broken_loop(env["SIGNOFF_NETLIST"], os.path.join(workdir, "korq_ota_loop.spice"))
    deckrun.run("ota_cm_ac.cir", "ota_cm_ac", workdir, env)
    data = waves.read_wrdata(os.path.join(workdir, "cm_loop.txt"), scale="frequency")
    frequency = data["frequency"]
    for case, words in enumerate(CASES, start=1):
        for net in BREAKS:
            name = f"{net}{case}"
            try:
                response = {part: data[f"{name}_{part}_re"] + 1j * data[f"{name}_{part}_im"]
                            for part in ("v", "vb", "i")}
            except KeyError as error:
                raise RuntimeError(f"cm_loop.txt has no column {error}") from None
            gain = loop.return_ratio(*loop.injection_ratios(response["v"], response["vb"], response["i"]))
            try:
                crossover, margin = loop.worst_margin(frequency, gain)
            except loop.LoopError as error:
                raise RuntimeError(f"{words}, break at {net}: {error}") from None
            print(f"{words}, break at {net}: {20 * np.log10(abs(gain[0])):.4g} dB at {frequency[0]:.3g} Hz, "
                  f"crossover {crossover / 1e6:.4g} MHz, margin {margin:.4g} deg",
                  file=sys.stderr, flush=True)
            print(f"cm_pm_deg = {margin:.6g}")
            print(f"cm_ugf_hz = {crossover:.6g}")


def settling(env, workdir):
    period = 1.0 / float(env["SIGNOFF_FCLK"])
    saved = " ".join(f"v({phase})" for phase in PHASES)
    capture = {".param tstop = 48": f".param tstop = {CAPTURE}",
               "save v(op1) v(on1) v(op2) v(on2)": f"save v(op1) v(on1) v(op2) v(on2) {saved}",
               "wrdata cm.txt cm1 cm2 dm1 dm2": f"wrdata clocks.txt {saved}"}
    replayed = {line: "*" for line in CLOCK_GENERATOR}
    replayed[CLOCK_GENERATOR[-1]] = deckrun.replayed_clocks("ota_cm_tran.cir", workdir, env, PHASES,
                                                            CAPTURE_START * period, CAPTURE * period, capture)
    trains = {f"vq{ota} wq{ota} 0 0": train(ota, period, AMPLITUDE[ota]) for ota in AMPLITUDE}
    window = WINDOW * period
    peaks, rebounds, failures = [], [], []
    for name, (level, held) in LEVELS.items():
        changes = dict(trains, **replayed)
        changes[".param voff = 0"] = f".param voff = {level}"
        changes["wrdata cm.txt cm1 cm2 dm1 dm2"] = f"wrdata cm_{name}.txt cm1 cm2 dm1 dm2"
        deckrun.run("ota_cm_tran.cir", f"ota_cm_tran_{name}", workdir, env, changes)
        data = waves.read_wrdata(os.path.join(workdir, f"cm_{name}.txt"))
        time = data["time"]
        for ota in AMPLITUDE:
            differential = data[f"dm{ota}"][time >= FIRST * period]
            if np.abs(differential - level).max() > HELD_SLACK:
                failures.append(f"OTA{ota} {held}: the differential output reached {differential.min():.4g} "
                                f"to {differential.max():.4g} V, outside {level} +- {HELD_SLACK} V")
            value = data[f"cm{ota}"]
            settles = []
            for pulse, start in enumerate(starts(period)):
                reference, drift = waves.own_reference(time, value, start, period, window)
                settle, peak = waves.disturbance_settle(time, value, reference, start, window, TOLERANCE)
                rebound = waves.overshoot(time, value, reference, start, window)
                where = f"OTA{ota} {held}, {'+' if sign(pulse) > 0 else '-'} at {(start / period) % 1:.3f} of a clock"
                print(f"{where}: {1e9 * settle:.3g} ns, peak {1e3 * peak:.4g} mV, overshoot {100 * rebound:.3g}%, "
                      f"drift ahead {1e3 * drift:.3g} mV a clock", file=sys.stderr, flush=True)
                if abs(drift) * WINDOW > TAIL_SHARE * TOLERANCE:
                    failures.append(f"{where}: the disturbance before drifts {1e3 * drift:.3g} mV a clock "
                                    "into the window")
                if peak < LEAST_PEAK:
                    failures.append(f"{where}: the disturbance reached {1e3 * peak:.4g} mV, "
                                    f"under {1e3 * LEAST_PEAK:.0f} mV")
                settles.append(settle)
                peaks.append(peak)
                rebounds.append(rebound)
            print(f"cm_settle_ns = {1e9 * max(settles):.4g}")
    print(f"cm_peak_mv = {1e3 * min(peaks):.4g}")
    print(f"cm_overshoot_pct = {100 * max(rebounds):.4g}")
    if failures:
        raise waves.WaveError("; ".join(failures))


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    loop_gain(env, workdir)
    settling(env, workdir)


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveError, RuntimeError, KeyError) as error:
        print(f"ota_cm: {error}", file=sys.stderr)
        sys.exit(1)
