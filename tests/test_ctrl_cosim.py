"""Tests of korq_ctrl co-simulated in ngspice."""

import os
import subprocess
import sys

import numpy as np
import pytest

from korq import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ctrl_cosim  # noqa: E402

FCLK = 8e6
VDD = 1.8
PERIOD = 1 / FCLK
PINS = ["q3", "q2", "q1", "q0", "f2", "f1", "f0", "rst", "rcm"]

# every trim bit differs from the mid codes 8 and 4
Q_CODE, F_CODE = 7, 3

DECK = """korq_ctrl co-simulation
* the bench's clock: 0 to vdd, 1 ns edges through 200 ohm, rising at (k + 0.5) / fclk
vclk clk_src 0 pulse(0 {vdd} {delay} 1n 1n {width} {period})
rclk clk_src clk 200
cclk clk 0 0.1p
{fragment}
* plain loads on the pins
{loads}
.options num_threads=1
.tran 0.1n {stop}
.control
{control}
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(clk) {pins} v(ctrl_rst_v) v(ctrl_busy_v)
.endc
.end
"""


def rising(k):
    return (k + 0.5) * PERIOD


def code(data, names, t):
    """The binary number on pins (first the most significant) at time t."""
    value = 0
    for name in names:
        value = 2 * value + int(waves.sample(data["time"], data[f"v({name})"], [t])[0] > VDD / 2)
    return value


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("cosim")
    vvp = ctrl_cosim.compile_logic(str(workdir))
    fragment, t_release = ctrl_cosim.fragment(Q_CODE, F_CODE, FCLK, VDD, vvp)
    deck = DECK.format(vdd=VDD, delay=PERIOD / 2, width=PERIOD / 2 - 1e-9, period=PERIOD, fragment=fragment,
                       loads="\n".join(f"c{pin} {pin} 0 2p" for pin in PINS), stop=t_release + 3 * PERIOD,
                       waves="waves.txt", pins=" ".join(f"v({pin})" for pin in PINS), control=ctrl_cosim.CONTROL)
    (workdir / "cosim.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cosim.sp"], cwd=workdir, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Override trtol to 7" in log
    assert not [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "warning"))], log
    return waves.read_wrdata(str(workdir / "waves.txt")), t_release


def test_release_on_the_rising_edge_after_load_and_reset(run):
    _, t_release = run
    # rst_n's two synchroniser clocks, seven bits, one clock, the input
    # synchroniser's two clocks, fourteen rst clocks
    assert t_release == pytest.approx(rising(27))
    assert t_release < 3.5e-6


def test_rst_sequence(run):
    data, t_release = run
    t, rst = data["time"], data["v(rst)"]
    assert rst[0] == pytest.approx(VDD, abs=1e-3)
    falls = waves.crossings(t, rst, VDD / 2, "fall")
    rises = waves.crossings(t, rst, VDD / 2, "rise")
    # low after rst_n's synchroniser; cal_start, changed at the falling edge
    # before rising(11), is taken by rising(11) and raises rst two clocks
    # later; low at release
    assert len(falls) == 2 and len(rises) == 1
    for crossing, edge in ((falls[0], rising(3)), (rises[0], rising(13)), (falls[1], t_release)):
        assert edge < crossing < edge + 5e-9
    busy = waves.crossings(t, data["v(ctrl_busy_v)"], VDD / 2, "rise")
    assert len(busy) == 1 and rising(13) < busy[0] < rising(13) + 5e-9


def test_rcm_sequence(run):
    data, t_release = run
    t, rcm = data["time"], data["v(rcm)"]
    assert rcm[0] == pytest.approx(VDD, abs=1e-3)
    falls = waves.crossings(t, rcm, VDD / 2, "fall")
    rises = waves.crossings(t, rcm, VDD / 2, "rise")
    # low with rst after rst_n's synchroniser, high with rst two clocks after
    # the edge that takes cal_start, low two clocks later: twelve clocks
    # before rst falls
    assert len(falls) == 2 and len(rises) == 1
    for crossing, edge in ((falls[0], rising(3)), (rises[0], rising(13)), (falls[1], rising(15))):
        assert edge < crossing < edge + 5e-9
    assert t_release - falls[1] == pytest.approx(12 * PERIOD, abs=5e-9)


def test_trim_pins_show_the_loaded_codes_after_sen_falls(run):
    data, t_release = run
    t = data["time"]
    assert code(data, PINS[:4], 0) == 8 and code(data, PINS[4:7], 0) == 4
    assert code(data, PINS[:4], rising(12) - 1e-9) == 8 and code(data, PINS[4:7], rising(12) - 1e-9) == 4
    assert code(data, PINS[:4], rising(12) + 10e-9) == Q_CODE
    assert code(data, PINS[4:7], rising(12) + 10e-9) == F_CODE
    # each pin moves once, together, two clocks after the edge that takes
    # sen's fall (rising(10))
    for pin in PINS[:7]:
        moves = [*waves.crossings(t, data[f"v({pin})"], VDD / 2, "rise"),
                 *waves.crossings(t, data[f"v({pin})"], VDD / 2, "fall")]
        assert len(moves) == 1 and rising(12) < moves[0] < rising(12) + 5e-9
    assert code(data, PINS[:4], t_release) == Q_CODE


def test_one_nanosecond_edges(run):
    data, t_release = run
    t, source = data["time"], data["v(ctrl_rst_v)"]
    high = waves.crossings(t, source, 0.9 * VDD, "fall")[-1]
    low = waves.crossings(t, source, 0.1 * VDD, "fall")[-1]
    assert low - high == pytest.approx(0.8e-9, abs=0.1e-9)
    assert t_release < high


def test_fragment_names_its_elements_apart(tmp_path):
    text, _ = ctrl_cosim.fragment(8, 4, FCLK, VDD, str(tmp_path / "korq_ctrl.vvp"))
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("*"):
            continue
        if fields[0] == ".model":
            assert fields[1].startswith("ctrl_")
            continue
        assert fields[0].startswith(("vctrl_", "actrl_", "rctrl_"))
        if fields[0][0] == "a":
            nodes |= {node.lstrip("~") for node in line.replace("[", " ").replace("]", " ").split()[1:-1]}
        else:
            nodes |= set(fields[1:3])
    # outside its own ctrl_ nodes, the fragment touches only the clock, ground and the pins
    assert {node for node in nodes if not node.startswith("ctrl_")} == {"clk", "0", *PINS}
    assert "rctrl_rst ctrl_rst_v rst 1k" in text.splitlines()
    assert "rctrl_rcm ctrl_rcm_v rcm 1k" in text.splitlines()


def test_fragment_start_clock_moves_the_release(tmp_path):
    _, t_release = ctrl_cosim.fragment(8, 4, FCLK, VDD, str(tmp_path / "korq_ctrl.vvp"), start_clock=4)
    assert t_release == pytest.approx(rising(31))


@pytest.mark.parametrize("arguments", [(16, 4, True, 0), (8, 8, True, 0),
                                       (8, 4, False, 0), (8, 4, True, -1), (8, 4, True, 1.5)])
def test_fragment_refuses_bad_arguments(arguments, tmp_path):
    q_code, f_code, absolute, start = arguments
    vvp = str(tmp_path / "a.vvp") if absolute else "a.vvp"
    with pytest.raises(ValueError):
        ctrl_cosim.fragment(q_code, f_code, FCLK, VDD, vvp, start_clock=start)


def test_waveform_holds_the_codes_to_the_end(run):
    data, _ = run
    t = data["time"]
    last = t[-1] - 1e-9
    assert code(data, PINS[:4], last) == Q_CODE and code(data, PINS[4:7], last) == F_CODE
    assert np.all(data["v(rst)"][t > rising(28)] < 0.1 * VDD)
    assert np.all(data["v(rcm)"][t > rising(16)] < 0.1 * VDD)
