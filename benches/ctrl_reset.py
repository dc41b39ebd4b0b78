"""korq_ctrl reset from unknown inputs."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rtlsim  # noqa: E402

SOURCES = ["rtl/korq_ctrl.sv", "rtl/korq_ctrl_reset_tb.sv"]

if __name__ == "__main__":
    rtlsim.main("ctrl_reset", SOURCES, "korq_ctrl_reset_tb", "unknown_outputs")
