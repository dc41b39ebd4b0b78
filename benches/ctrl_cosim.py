"""korq_ctrl co-simulated in a resonator deck."""

import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import rtlsim  # noqa: E402

ROOT = rtlsim.ROOT
SOURCES = ["rtl/korq_ctrl.sv", "benches/ctrl_cosim.sv"]
TOP = "korq_ctrl_cosim"

# the logic's clocks: the rst_n synchroniser, the synchroniser of cal_start,
# sen and sdi (the logic acts on an input two rising edges after the edge
# that takes it), the serial word, the reset pulse (rst), and the forced
# refresh (rcm) at its start
SYNC_CLOCKS = 2
INPUT_SYNC_CLOCKS = 2
BITS = 7
RESET_CLOCKS = 14
FORCE_CLOCKS = 2

# clock to output of the bridged logic, 0.5 ns in all, about a sky130hd flop's
CLOCK_BRIDGE_DELAY = 0.1e-9
LOGIC_DELAY = 0.4e-9
EDGE = 1e-9
PIN_RESISTANCE = "1k"

# A line for the deck's .control, before run: with any XSPICE device in a
# deck, ngspice lowers trtol from 7 to 1 for the whole circuit, which doubles
# the ring-down's timepoints; this keeps the step control of a deck without one
CONTROL = "set xtrtol=7"

# korq_ctrl_cosim's outputs in port order, with those it sends inverted
OUTPUTS = ["q3", "q2", "q1", "q0", "f2", "f1", "f0", "rst", "rcm", "busy"]
INVERTED = {"q3", "f2", "rst", "rcm"}
# outputs that drive a pin of the deck; busy has only its bridge's node
PINS = ["q3", "q2", "q1", "q0", "f2", "f1", "f0", "rst", "rcm"]


def iverilog():
    """The iverilog installed beside ngspice: ngspice's libvvp runs only .vvp
    files of its own version, and an older iverilog may come first on PATH."""
    ngspice = shutil.which("ngspice")
    if ngspice:
        beside = os.path.join(os.path.dirname(os.path.realpath(ngspice)), "iverilog")
        if os.access(beside, os.X_OK):
            return beside
    found = shutil.which("iverilog")
    if not found:
        raise RuntimeError("iverilog not found")
    return found


def compile_logic(workdir):
    """Compile korq_ctrl in its co-simulation wrapper into workdir; returns the
    .vvp file's absolute path, for fragment()."""
    paths = [os.path.join(ROOT, source) for source in SOURCES]
    output = os.path.join(os.path.abspath(workdir), "korq_ctrl.vvp")
    return rtlsim.compile_sources(paths, output, workdir, top=TOP, iverilog=iverilog())


def _pwl(node, fclk, vdd, changes):
    """A 0 to vdd source on node, low at first, stepping at the falling clock
    edges n / fclk given as (n, level) in order, with 1 ns edges."""
    points = ["0 0"]
    level = 0
    for edge, new in changes:
        if new == level:
            continue
        t = edge / fclk
        points.append(f"{t:.12g} {level * vdd:.6g}")
        points.append(f"{t + EDGE:.12g} {new * vdd:.6g}")
        level = new
    return f"vctrl_{node} ctrl_{node}_v 0 pwl({' '.join(points)})"


def fragment(q_code, f_code, fclk, vdd, vvp_path, start_clock=0):
    """SPICE text that drives the deck's pins rst, rcm, q0 to q3 and f0 to f2
    from korq_ctrl, clocked by the deck's node clk (rising at (k + 0.5) /
    fclk), and the time of the rising clk edge on which the logic lowers rst.

    The sequence: rst_n low from 0 and released at the falling edge after
    start_clock's rising edge; after its synchroniser, the seven bits of
    q_code and f_code, q3 first, loaded with sen high; sen falls, and the
    trim pins change two clocks after the edge that takes the fall; a clock
    after sen falls cal_start rises for one clock, and two clocks after the
    edge that takes it rst rises and stays high for 14 clocks, rcm for the
    first 2 of them.
    Inputs change on falling clk edges, half a period from the rising edges
    that take them, so that the release time is known in advance; the
    logic's own bench (ctrl_bench) changes them at every offset.
    The deck's .control should hold CONTROL before run.
    """
    if not 0 <= q_code <= 15 or not 0 <= f_code <= 7:
        raise ValueError(f"codes out of range: q {q_code}, f {f_code}")
    if int(start_clock) != start_clock or start_clock < 0:
        raise ValueError(f"start clock must be a whole number from 0: {start_clock}")
    if not os.path.isabs(vvp_path):
        raise ValueError(f"the .vvp path must be absolute (ngspice may run elsewhere): {vvp_path}")

    # falling edges n / fclk at which inputs change; rst_n must be low at a
    # rising edge, since Icarus sees no reset edge at time zero
    released = start_clock + 1
    first = released + SYNC_CLOCKS
    sen_falls = first + BITS
    cal_rises = sen_falls + 1
    rst_rises = cal_rises + INPUT_SYNC_CLOCKS
    release = rst_rises + RESET_CLOCKS
    t_release = (release + 0.5) / fclk
    t_closed = (rst_rises + FORCE_CLOCKS + 0.5) / fclk

    word = (q_code << 3) | f_code
    bits = [(word >> (BITS - 1 - i)) & 1 for i in range(BITS)]
    sources = [
        _pwl("rst_n", fclk, vdd, [(released, 1)]),
        _pwl("sen", fclk, vdd, [(first, 1), (sen_falls, 0)]),
        _pwl("sdi", fclk, vdd, [(first + i, bit) for i, bit in enumerate(bits)] + [(sen_falls, 0)]),
        _pwl("cal_start", fclk, vdd, [(cal_rises, 1), (cal_rises + 1, 0)]),
    ]
    outputs = " ".join(("~" if name in INVERTED else "") + f"ctrl_{name}" for name in OUTPUTS)
    resistors = [f"rctrl_{pin} ctrl_{pin}_v {pin} {PIN_RESISTANCE}" for pin in PINS]
    lines = [
        f"* korq_ctrl: q={q_code} f={f_code} loaded, rcm released at {t_closed * 1e9:.6g} ns, "
        f"rst at {t_release * 1e9:.6g} ns",
        "* inputs, changing on falling clk edges",
        *sources,
        f"actrl_inputs [ctrl_rst_n_v ctrl_sen_v ctrl_sdi_v ctrl_cal_start_v] "
        f"[ctrl_rst_n ctrl_sen ctrl_sdi ctrl_cal_start] ctrl_adc",
        f".model ctrl_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}",
        "* clock into the logic",
        "actrl_clock [clk] [ctrl_clk] ctrl_adc_clock",
        f".model ctrl_adc_clock adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        f"rise_delay={CLOCK_BRIDGE_DELAY:.3g} fall_delay={CLOCK_BRIDGE_DELAY:.3g}",
        "* the logic in Icarus",
        f"actrl_logic [ctrl_clk ctrl_rst_n ctrl_sen ctrl_sdi ctrl_cal_start] [{outputs}] ctrl_logic",
        f'.model ctrl_logic d_cosim simulation="ivlng" sim_args=["{vvp_path}"] delay={LOGIC_DELAY:.3g}',
        "* outputs with 1 ns edges, each pin through 1 kohm",
        "actrl_outputs [" + " ".join(f"ctrl_{name}" for name in OUTPUTS) + "] ["
        + " ".join(f"ctrl_{name}_v" for name in OUTPUTS) + "] ctrl_dac",
        f".model ctrl_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
        f"t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
        *resistors,
    ]
    return "\n".join(lines) + "\n", t_release
