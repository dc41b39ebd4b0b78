"""korq_ota differential step settling in the two integrating configurations."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402

# OTA1 and OTA2, a rising and a falling step each
EXPECTED = {"t_settle_ns": 4, "step_v": 4}


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    figures = deckrun.run("ota_settle.cir", "ota_settle", workdir, env)
    for name, count in EXPECTED.items():
        values = figures.get(name, [])
        if len(values) != count:
            raise RuntimeError(f"ota_settle.cir printed {len(values)} values of {name}, {count} expected")
        for value in values:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"ota_settle: {error}", file=sys.stderr)
        sys.exit(1)
