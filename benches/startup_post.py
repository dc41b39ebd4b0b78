"""Korq power-up: time until both OTA output common modes are ready.

Ready means inside 0.75 to 1.05 V and within 10 mV of the final value, for
every later end of phi2. The final value is not the power-up record's own last
sample (a slow tail would pass unseen): it is the common mode of a reference
run of the same deck that starts from the operating point with the supply
already up, taken at its last phi2 ends. A common mode still more than 10 mV
from final at the end of the record prints the record's length, a lower
bound; a reference outside 0.75 to 1.05 V gives no figure.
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
    unsettled = []
    for name, _ in PAIRS:
        final = float(np.mean(reference[name][-4:]))
        error = power_up[name][-1] - final
        print(f"startup_{name}_final_v = {final:.4g}")
        print(f"startup_{name}_end_v = {power_up[name][-1]:.4g}")
        print(f"startup_{name}_end_err_mv = {1e3 * error:.4g}", flush=True)
        if not CM_LOW <= final <= CM_HIGH:
            raise waves.WaveError(f"{name}: the reference run's final value {final:.4g} V lies outside "
                                  f"{CM_LOW} to {CM_HIGH} V, so there is no final value to judge against")
        if abs(error) > TOLERANCE:
            unsettled.append(name)
            continue
        ready.append(waves.settle_time(instants, power_up[name], TOLERANCE, CM_LOW, CM_HIGH, final=final))
    if unsettled:
        # not ready within the record: its length is printed, a lower bound,
        # so that the row shows as missed with its best figure
        print(f"startup: {', '.join(unsettled)} not within {1e3 * TOLERANCE:.0f} mV of final at the end of "
              f"the record; t_ready_us is the record's length, a lower bound")
        print(f"t_ready_us = {1e6 * instants[-1]:.4g}")
    else:
        print(f"t_ready_us = {1e6 * max(ready):.4g}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
