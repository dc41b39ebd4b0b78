"""Korq capacitors of one run, mismatch included, through the model."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402
from korq import capacitors, mismatch, trim  # noqa: E402

LISTING = "cap_samples_caps.txt"


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    fclk = float(env["SIGNOFF_FCLK"])

    # list every capacitor as this run draws it
    deckrun.run("cap_samples.cir", "cap_samples", workdir, env)
    with open(os.path.join(workdir, LISTING)) as listing:
        sides = capacitors.sides(capacitors.parse_show(listing.read()))

    # each side alone and the differential circuit at the mid codes, ideal OTAs
    for name, side in zip(("p", "n"), sides):
        f0, q = trim.f0_and_q(mismatch.pole((side, side), trim.MID_CODES), fclk)
        print(f"f0_{name}_hz = {f0:.9g}")
        print(f"q_{name} = {q:.9g}")
    f0, q = trim.f0_and_q(mismatch.pole(sides, trim.MID_CODES), fclk)
    print(f"f0_mid_hz = {f0:.9g}")
    print(f"q_mid = {q:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (capacitors.CapacitorError, RuntimeError, OSError, ValueError) as error:
        print(f"cap_samples: {error}", file=sys.stderr)
        sys.exit(1)
