"""korq_ota common-mode loop gain and settling."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402
from korq import waves  # noqa: E402

CASES = (1, 3)
TOLERANCE = 1e-3
# ota_cm_tran.cir's disturbance train, in clocks: first pulse, spacing, count
FIRST, SPACING, PULSES = 6, 4.125, 8
# each disturbance is judged over two clocks against the undisturbed copy
WINDOW = 2


def loop_gain(env, workdir):
    deckrun.report("ota_cm_ac.cir", {"cm_pm_deg": 5, "cm_ugf_hz": 5}, workdir, env)


def settling(env, workdir):
    deckrun.run("ota_cm_tran.cir", "ota_cm_tran", workdir, env)
    period = 1.0 / float(env["SIGNOFF_FCLK"])
    data = waves.read_wrdata(os.path.join(workdir, "cm.txt"))
    starts = [(FIRST + SPACING * pulse) * period for pulse in range(PULSES)]
    for case in CASES:
        settle, start, peak = waves.worst_disturbance(data["time"], data[f"cm{case}"], data[f"cm{case}r"],
                                                      starts, WINDOW * period, TOLERANCE)
        print(f"case {case}: worst disturbance at {(start / period) % 1:.3f} of a clock, "
              f"{1e9 * settle:.3g} ns", file=sys.stderr, flush=True)
        print(f"cm_settle_ns = {1e9 * settle:.4g}")
        print(f"cm_peak_mv = {1e3 * peak:.4g}")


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
