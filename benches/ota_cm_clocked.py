"""korq_ota common-mode settling in the filter's clocked loads."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import deckrun  # noqa: E402
import ota_cm  # noqa: E402
from korq import waves  # noqa: E402

# pulse amplitude (mA) at each eighth of a clock: OTA1 holds from 0.625 to
# 0.000 of a clock, OTA2 from 0.125 to 0.500, and a holding OTA drives a
# load several times lighter than while it integrates
AMPLITUDE = {1: [0.24, 0.42, 0.42, 0.42, 0.42, 0.24, 0.24, 0.24],
             2: [0.45, 0.1, 0.1, 0.1, 0.1, 0.45, 0.45, 0.45]}
# the phase in which each OTA holds
HOLDS = {1: "phi1", 2: "phi2"}


def phase_at(data, instant, vdd):
    """The phase that is high at instant, or 'gap'."""
    for phase in ("phi1", "phi2"):
        if np.interp(instant, data["time"], data[phase]) > vdd / 2:
            return phase
    return "gap"


def run_pair(env, workdir, name, level, trains):
    """Run the deck disturbed and undisturbed at one level, side by side."""
    disturbed = dict(trains)
    undisturbed = {}
    for changes, out in ((disturbed, f"cm_{name}.txt"), (undisturbed, f"cm_{name}_ref.txt")):
        changes[".param voff = 0"] = f".param voff = {level}"
        changes["wrdata cm.txt cm1 cm2 dm1 dm2 phi1 phi2"] = f"wrdata {out} cm1 cm2 dm1 dm2 phi1 phi2"
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(deckrun.run, "ota_cm_clk.cir", f"ota_cm_clk_{name}", workdir, env, disturbed),
                pool.submit(deckrun.run, "ota_cm_clk.cir", f"ota_cm_clk_{name}_ref", workdir, env, undisturbed)]
        for job in jobs:
            job.result()
    return (waves.read_wrdata(os.path.join(workdir, f"cm_{name}.txt")),
            waves.read_wrdata(os.path.join(workdir, f"cm_{name}_ref.txt")))


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    period = 1.0 / float(env["SIGNOFF_FCLK"])
    vdd = float(env["SIGNOFF_VDD"])
    trains = {f"vq{ota} wq{ota} 0 0": ota_cm.train(ota, period, AMPLITUDE[ota]) for ota in AMPLITUDE}
    window = ota_cm.WINDOW * period
    strict, events, kicks, peaks = [], [], [], []
    rebounds = {"hold": [], "integrating": []}
    for name, (level, held) in ota_cm.LEVELS.items():
        data, reference_run = run_pair(env, workdir, name, level, trains)
        time = data["time"]
        starts_ = np.concatenate([waves.crossings(time, data[phase], vdd / 2, "rise") for phase in ("phi1", "phi2")])
        ends = np.concatenate([waves.crossings(time, data[phase], vdd / 2, "fall") for phase in ("phi1", "phi2")])
        edges = np.sort(np.concatenate([starts_, ends]))
        for ota in AMPLITUDE:
            value = data[f"cm{ota}"]
            reference = np.interp(time, reference_run["time"], reference_run[f"cm{ota}"])
            for pulse, start in enumerate(ota_cm.starts(period)):
                settle, peak = waves.disturbance_settle(time, value, reference, start, window, ota_cm.TOLERANCE)
                event = waves.event_settle(time, value, reference, start, window, ota_cm.TOLERANCE, starts_)
                # the largest error 40 ns on, and the swing back before the
                # load next changes
                ahead = (time >= start - 5e-9) & (time < start)
                error = value - reference
                error = error - error[ahead].mean()
                later = (time > start + 40e-9) & (time <= start + window)
                kick = float(np.abs(error[later]).max())
                phase = phase_at(data, start + ota_cm.EDGE + ota_cm.WIDTH / 2, vdd)
                kind = "gap" if phase == "gap" else ("hold" if phase == HOLDS[ota] else "integrating")
                following = edges[edges > start + ota_cm.EDGE + ota_cm.WIDTH]
                note = ""
                if kind != "gap" and following.size and following[0] - start > 5e-9:
                    rebound = waves.overshoot(time, value, reference, start, following[0] - start)
                    rebounds[kind].append(rebound)
                    note = f", overshoot {100 * rebound:.3g}% before the next edge"
                print(f"OTA{ota} {held}, {'+' if ota_cm.sign(pulse) > 0 else '-'} at {(start / period) % 1:.3f} "
                      f"of a clock ({kind}): {1e9 * settle:.3g} ns whole, {1e9 * event:.3g} ns by events, "
                      f"peak {1e3 * peak:.4g} mV, largest error 40 ns on {1e3 * kick:.3g} mV{note}",
                      file=sys.stderr, flush=True)
                strict.append(settle)
                events.append(event)
                kicks.append(kick)
                peaks.append(peak)
    print(f"cm_clocked_settle_ns = {1e9 * max(strict):.4g}")
    print(f"cm_clocked_event_settle_ns = {1e9 * max(events):.4g}")
    print(f"cm_clocked_late_error_mv = {1e3 * max(kicks):.4g}")
    print(f"cm_clocked_peak_mv = {1e3 * min(peaks):.4g}")
    print(f"cm_clocked_overshoot_hold_pct = {100 * max(rebounds['hold']):.4g}")
    print(f"cm_clocked_overshoot_int_pct = {100 * max(rebounds['integrating']):.4g}")
    if min(peaks) < ota_cm.LEAST_PEAK:
        raise waves.WaveError(f"a disturbance reached {1e3 * min(peaks):.4g} mV, "
                              f"under {1e3 * ota_cm.LEAST_PEAK:.0f} mV")


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveError, RuntimeError, KeyError) as error:
        print(f"ota_cm_clocked: {error}", file=sys.stderr)
        sys.exit(1)
