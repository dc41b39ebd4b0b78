"""Korq power-up: time until both OTA output common modes are ready."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from korq import waves  # noqa: E402

CM_LOW, CM_HIGH = 0.75, 1.05
TOLERANCE = 0.010


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = waves.read_wrdata(os.path.join(workdir, "startup.txt"))
    t = data["time"]

    # common modes sampled at the end of each phi2, once the supply is up
    phi2 = data["v(xtop.phi2)"]
    ends = waves.crossings(t, phi2, vdd / 2, "fall")
    instants = ends - 1e-9
    instants = instants[instants > t[0]]
    ready = []
    for name, pair in (("cm1", ("voutp", "voutn")), ("cm2", ("xtop.v2p", "xtop.v2n"))):
        cm = (waves.sample(t, data[f"v({pair[0]})"], instants) + waves.sample(t, data[f"v({pair[1]})"], instants)) / 2
        ready.append(waves.settle_time(instants, cm, TOLERANCE, CM_LOW, CM_HIGH))
        print(f"startup_{name}_v = {cm[-1]:.4g}")
    print(f"t_ready_us = {1e6 * max(ready):.4g}")


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
