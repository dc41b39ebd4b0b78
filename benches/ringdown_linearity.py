"""Korq ring-down at two amplitudes: the linearity of bottom-plate sampling.

Two 96-sample ring-downs at the mid trim codes, run side by side: one with
the input step of filter_trim (about 0.4 V peak at V1), one with a step a
quarter of it (about 0.1 V peak). A sampled-data filter whose switches sample
on their bottom plates keeps f0 and Q as the amplitude changes; a top-plate
switch that opens last injects signal-dependent charge, which moves them.
Prints each ring-down's peak, f0 and Q, and the change of f0 and Q from the
small ring-down to the large one.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ctrl_cosim  # noqa: E402
from korq import fit, waves  # noqa: E402
from ringdown import MID_CODES, STEP_V, Ringdown  # noqa: E402

# the small step's share of filter_trim's step
SMALL = 0.25


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    ctrl_cosim.compile_logic(workdir)
    runs = {"small": Ringdown(env, *MID_CODES, step=SMALL * STEP_V, name="ringdown_small"),
            "large": Ringdown(env, *MID_CODES, step=STEP_V, name="ringdown_large")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = {name: pool.submit(run.run, workdir) for name, run in runs.items()}
        results = {name: future.result() for name, future in done.items()}
    for name, run in results.items():
        print(f"peak_{name}_v = {run.peak:.4g}")
        print(f"f0_{name}_hz = {run.fit.f0_hz:.6g}")
        print(f"q_{name} = {run.fit.q:.5g}")
    small, large = results["small"].fit, results["large"].fit
    print(f"f0_change_pct = {100 * (large.f0_hz / small.f0_hz - 1):.4g}")
    print(f"q_change_pct = {100 * (large.q / small.q - 1):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, waves.WaveError, RuntimeError) as error:
        print(f"ringdown_linearity: {error}", file=sys.stderr)
        sys.exit(1)
