"""korq_ota open-loop gain, differential margin and output common mode."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402

# figures each deck must print, and how many values of each
EXPECTED = {
    "ota_ac_ac.cir": {"dc_gain_db": 4, "dm_pm_deg": 4, "x_v": 4, "tail_vsd_v": 4, "vocm_op_v": 4, "delta_v": 1},
    "ota_ac_tran.cir": {"vocm_v": 2, "vocm_drift_mv": 2, "cm_sense_err_mv": 2, "x_clocked_v": 1},
}

if __name__ == "__main__":
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        for template, expected in EXPECTED.items():
            deckrun.report(template, expected, workdir, os.environ)
    except RuntimeError as error:
        print(f"ota_ac: {error}", file=sys.stderr)
        sys.exit(1)
