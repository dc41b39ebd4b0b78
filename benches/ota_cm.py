"""korq_ota common-mode loop gain and settling."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import numpy as np  # noqa: E402

import deckrun  # noqa: E402
from korq import waves  # noqa: E402

CASES = (1, 3)
TOLERANCE = 1e-3
# ota_cm_tran.cir's disturbance trains, in clocks: first pulse, spacing, count;
# the copy cmN takes them positive, cmNn negative, and each is judged against
# itself in the deck's second run, undisturbed (qon = 0): a mismatch sample
# draws every copy apart, and two copies drift apart after the reset
FIRST, SPACING, PULSES = 6, 2.125, 8
SIGNS = {"": "+", "n": "-"}
# each disturbance is judged over two clocks against the undisturbed copy
WINDOW = 2
# the drift that the disturbance before may still carry into a window, as a
# share of the tolerance; more fails the bench, since the window is not clear
TAIL_SHARE = 0.25
UNDISTURBED = {".param qon = 1": ".param qon = 0",
               "wrdata cm.txt cm1 cm3 cm1n cm3n": "wrdata cm_ref.txt cm1 cm3 cm1n cm3n"}


def loop_gain(env, workdir):
    deckrun.report("ota_cm_ac.cir", {"cm_pm_deg": 5, "cm_ugf_hz": 5}, workdir, env)


def settling(env, workdir):
    deckrun.run("ota_cm_tran.cir", "ota_cm_tran", workdir, env)
    deckrun.run("ota_cm_tran.cir", "ota_cm_tran_ref", workdir, env, UNDISTURBED)
    period = 1.0 / float(env["SIGNOFF_FCLK"])
    data = waves.read_wrdata(os.path.join(workdir, "cm.txt"))
    undisturbed = waves.read_wrdata(os.path.join(workdir, "cm_ref.txt"))
    starts = [(FIRST + SPACING * pulse) * period for pulse in range(PULSES)]
    for case in CASES:
        settles, peaks = [], []
        for copy, sign in SIGNS.items():
            name = f"cm{case}{copy}"
            value = data[name]
            reference = np.interp(data["time"], undisturbed["time"], undisturbed[name])
            drift = max(abs(waves.tail_drift(data["time"], value, reference, start, period)) for start in starts)
            if drift * WINDOW > TAIL_SHARE * TOLERANCE:
                raise waves.WaveError(f"case {case}, {sign}: the disturbance before drifts {1e3 * drift:.3g} mV "
                                      "a clock into the next window")
            settle, start, peak = waves.worst_disturbance(data["time"], value, reference, starts,
                                                          WINDOW * period, TOLERANCE)
            print(f"case {case}, {sign}: worst disturbance at {(start / period) % 1:.3f} of a clock, "
                  f"{1e9 * settle:.3g} ns; largest drift ahead of a window {1e3 * drift:.3g} mV a clock",
                  file=sys.stderr, flush=True)
            settles.append(settle)
            peaks.append(peak)
        print(f"cm_settle_ns = {1e9 * max(settles):.4g}")
        print(f"cm_peak_mv = {1e3 * min(peaks):.4g}")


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
