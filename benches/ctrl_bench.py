"""korq_ctrl bench against its reference model."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rtlsim  # noqa: E402

SOURCES = ["rtl/korq_ctrl.sv", "rtl/korq_ctrl_tb.sv"]

if __name__ == "__main__":
    rtlsim.main("ctrl_bench", SOURCES, "korq_ctrl_tb", "failures")
