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

# ota_ac_tran.cir runs first with korq_clkgen for CAPTURE clocks (rst is
# released at 2), and then with its phases played back, the period from
# CAPTURE_START clocks repeated: the clock generator's own edges took about
# half of the deck's time
CAPTURE, CAPTURE_START = 5.5, 4.25
PHASES = ("r1", "r1b", "r2", "r2b", "phi1")
CLOCK_GENERATOR = ("vclk clk_src 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})",
                   "rclk clk_src clk 200", "vrst rst_src 0 pwl(0 {vdd} {2/fclk} {vdd} {2/fclk+1n} 0)",
                   "rrst rst_src rst 1k",
                   "xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db r1 r1b r2 r2b vdd 0 korq_clkgen")


def clocked(workdir, env):
    """ota_ac_tran.cir's lines changed so that its refresh phases are played back."""
    period = 1.0 / float(env["SIGNOFF_FCLK"])
    saved = " ".join(f"v({phase})" for phase in PHASES)
    capture = {".tran 0.5n 3u": f".tran 0.5n {CAPTURE * period:.6g}",
               "run": f"save {saved}\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata clocks.txt {saved}"}
    changes = {line: "*" for line in CLOCK_GENERATOR}
    changes[CLOCK_GENERATOR[-1]] = deckrun.replayed_clocks("ota_ac_tran.cir", workdir, env, PHASES,
                                                           CAPTURE_START * period, CAPTURE * period, capture)
    return changes


if __name__ == "__main__":
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        deckrun.report("ota_ac_ac.cir", EXPECTED["ota_ac_ac.cir"], workdir, os.environ)
        deckrun.report("ota_ac_tran.cir", EXPECTED["ota_ac_tran.cir"], workdir, os.environ,
                       clocked(workdir, os.environ))
    except RuntimeError as error:
        print(f"ota_ac: {error}", file=sys.stderr)
        sys.exit(1)
