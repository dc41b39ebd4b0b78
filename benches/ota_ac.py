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


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    for template, expected in EXPECTED.items():
        figures = deckrun.run(template, template.replace(".cir", ""), workdir, env)
        for name, count in expected.items():
            values = figures.get(name, [])
            if len(values) != count:
                raise RuntimeError(f"{template} printed {len(values)} values of {name}, {count} expected")
            for value in values:
                print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"ota_ac: {error}", file=sys.stderr)
        sys.exit(1)
