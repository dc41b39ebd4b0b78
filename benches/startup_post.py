"""Korq power-up: time until both OTA output common modes are ready.

Ready means inside 0.75 to 1.05 V and within 10 mV of the final value, for
every later end of phi2. The final value is not the power-up record's own last
sample (a slow tail would pass unseen): it is the common mode of a reference
run of the same deck that starts from the operating point with the supply
already up, taken at its last phi2 ends.
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from korq import waves  # noqa: E402

CM_LOW, CM_HIGH = 0.75, 1.05
TOLERANCE = 0.010
PAIRS = (("cm1", ("voutp", "voutn")), ("cm2", ("xtop.v2p", "xtop.v2n")))


def phase2_cm(data, vdd):
    """Both OTAs' output common modes 1 ns before each end of phi2."""
    t = data["time"]
    ends = waves.crossings(t, data["v(xtop.phi2)"], vdd / 2, "fall")
    instants = ends - 1e-9
    instants = instants[instants > t[0]]
    if instants.size < 8:
        raise waves.WaveError(f"only {instants.size} ends of phi2 in the record")
    cms = {}
    for name, (p, n) in PAIRS:
        cms[name] = (waves.sample(t, data[f"v({p})"], instants) + waves.sample(t, data[f"v({n})"], instants)) / 2
    return instants, cms


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(os.environ["SIGNOFF_VDD"])
    instants, power_up = phase2_cm(waves.read_wrdata(os.path.join(workdir, "startup.txt")), vdd)
    _, reference = phase2_cm(waves.read_wrdata(os.path.join(workdir, "reference.txt")), vdd)

    ready = []
    for name, _ in PAIRS:
        final = float(np.mean(reference[name][-4:]))
        print(f"startup_{name}_final_v = {final:.4g}")
        print(f"startup_{name}_end_v = {power_up[name][-1]:.4g}")
        print(f"startup_{name}_end_err_mv = {1e3 * (power_up[name][-1] - final):.4g}", flush=True)
        ready.append(waves.settle_time(instants, power_up[name], TOLERANCE, CM_LOW, CM_HIGH, final=final))
    print(f"t_ready_us = {1e6 * max(ready):.4g}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
