"""korq_ota differential step settling in the two integrating configurations."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402

# OTA1 and OTA2, a rising and a falling step each
EXPECTED = {"t_settle_ns": 4, "step_v": 4}

if __name__ == "__main__":
    try:
        deckrun.report("ota_settle.cir", EXPECTED, os.environ.get("SIGNOFF_DIR", os.getcwd()), os.environ)
    except RuntimeError as error:
        print(f"ota_settle: {error}", file=sys.stderr)
        sys.exit(1)
