"""Korq ring-down and trim search on transistors."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from korq import capacitors, fit, trim, waves  # noqa: E402
from ringdown import MID_CODES, MID_SAMPLES, Ringdown, sized  # noqa: E402


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    fclk = float(env["SIGNOFF_FCLK"])
    f0_target = fclk / 16

    # the steps of the codes from the typical model that ships with the IP, read
    # first so that a missing or garbled file stops the run before it simulates:
    # the pick has what a test program has, that file and the measured ring-downs
    steps = trim.model_steps(*trim.load_model(trim.TYPICAL_MODEL))

    # the mid codes' shorter record serves the pick and the function rows
    mid = Ringdown(env, *MID_CODES, samples=MID_SAMPLES).run(workdir)
    print(f"f0_untrimmed_hz = {mid.fit.f0_hz:.6g}")
    print(f"q_untrimmed = {mid.fit.q:.5g}")
    print(f"peak_untrimmed_v = {mid.peak:.4g}")
    print(f"ringdown_cpu_s = {mid.cpu_s:.1f}")

    codes = trim.pick_codes(mid.fit.z, MID_CODES, fclk, f0_target=f0_target, q_target=5.0, steps=steps)
    runs = [mid]
    # each trimmed ring-down's step is sized from the peak of the one before
    trimmed = Ringdown(env, *codes, step=sized(mid.step, mid.peak)).run(workdir)
    runs.append(trimmed)

    # a second pick only after a miss
    f0_error = 100 * (trimmed.fit.f0_hz / f0_target - 1)
    q_error = 100 * (trimmed.fit.q / 5.0 - 1)
    if abs(f0_error) > 1 or abs(q_error) > 3:
        codes = trim.pick_codes(trimmed.fit.z, codes, fclk, f0_target=f0_target, q_target=5.0, steps=steps)
        trimmed = Ringdown(env, *codes, step=sized(trimmed.step, trimmed.peak)).run(workdir)
        runs.append(trimmed)
        f0_error = 100 * (trimmed.fit.f0_hz / f0_target - 1)
        q_error = 100 * (trimmed.fit.q / 5.0 - 1)

    print(f"q_code = {codes[0]}")
    print(f"f_code = {codes[1]}")
    print(f"f0_trimmed_hz = {trimmed.fit.f0_hz:.6g}")
    print(f"q_trimmed = {trimmed.fit.q:.5g}")
    print(f"f0_err_pct = {f0_error:.4g}")
    print(f"q_err_pct = {q_error:.4g}")
    print(f"ringdowns = {len(runs)}")
    for run in runs:
        print(f"ringdown_step_v = {run.step:.4g}")
        print(f"ringdown_peak_v = {run.peak:.4g}")
    print(f"swing1_v = {max(run.swing1 for run in runs):.4g}")
    print(f"swing2_v = {max(run.swing2 for run in runs):.4g}")
    print(f"glitch1_v = {max(run.glitch1 for run in runs):.4g}")
    print(f"glitch2_v = {max(run.glitch2 for run in runs):.4g}")
    print(f"reset_sum_err_mv = {1e3 * max(run.reset_sum_error for run in runs):.4g}")
    print(f"release_cm_err_mv = {1e3 * max(run.release_cm_error for run in runs):.4g}")
    print(f"cm1_op_v = {mid.op_cm[0]:.4g}")
    print(f"cm2_op_v = {mid.op_cm[1]:.4g}")
    print(f"cm1_release_v = {mid.release_cm[0]:.4g}")
    print(f"cm2_release_v = {mid.release_cm[1]:.4g}")
    print(f"kick_mv = {1e3 * max(run.kick for run in runs):.4g}")
    print(f"cm_sample_err_mv = {1e3 * max(run.sample_cm_error for run in runs):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, trim.TrimRangeError, trim.ModelFileError, waves.WaveError,
            capacitors.CapacitorError, RuntimeError) as error:
        print(f"filter_trim: {error}", file=sys.stderr)
        sys.exit(1)
