"""Korq ring-down on transistors: one deck at given trim codes, run and measured."""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ctrl_cosim  # noqa: E402
from korq import capacitors, fit, waves  # noqa: E402

MID_CODES = (8, 4)
# the trimmed ring-down's length (the 12 us of rows 4 and 5), and the shorter
# record at the mid codes that the pick, the function rows and model_q read:
# fitting the first 48 of every 96-sample record of a sign-off run of this
# circuit (four corners, 12 MHz, six samples) moved f0 by 0.016% and Q by
# 0.10% at most (design notes, "Fifth landing: CI time")
SAMPLES = 96
MID_SAMPLES = 48

# the planned ring-down amplitude: 0.4 V peak of V1, differential
PEAK_V = 0.4
# differential input step at the mid codes: 0.9 V gave 0.3913 V peak at tt
# (filter_trim, tt run of this landing), so 0.92 V for 0.4 V; a trimmed
# ring-down takes its step from the peak of the ring-down before it (sized)
STEP_V = 0.92


def sized(step, peak):
    """The step that brings a ring-down of this peak at this step to PEAK_V
    (the response is linear in the step: make linearity)."""
    return step * PEAK_V / peak

DECK = """korq ring-down q={q_code} f={f_code}
.include {header}
.include {netlist}
.include {root}/spice/korq_top.spice
.include {root}/benches/korq_fixture.inc

* supply and bias current
vdd vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10meg

* korq_ctrl drives rst and the trim pins: the codes go in through its serial
* register, and its sequencer releases rst at the start of phi1
{logic}
* input step just before release
vinp_src vip vcm_in pwl(0 0 {t_step} 0 {t_step_end} {step_half})
vinn_src vin vcm_in pwl(0 0 {t_step} 0 {t_step_end} {step_half_neg})

.save v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi1) v(xtop.phi2) v(xtop.vcm) v(xtop.vcmi) v(xtop.x1p) v(xtop.x1n)
* a 1 ns largest step: 0.5 ns moved f0 by 0.004% and Q by 0.031% at most
* over the four corners; KLU gives the same f0 within 0.001% and Q within
* 0.012% at the four corners with 19% less CPU (design notes, "Fifth landing: CI time")
.option klu
.tran 1n {t_stop}
.control
* every capacitor as this run draws it, for the model, in a file of its own
* so that no solver note lands inside the listing
show c : c > {caps}
* an XSPICE device lowers trtol to 1 for the whole circuit, which doubles the
* time points of the analog part; this restores the default
{control}
run
set wr_singlescale
set wr_vecnames
wrdata {waves} v(voutp) v(voutn) v(xtop.v2p) v(xtop.v2n) v(xtop.phi1) v(xtop.phi2) v(xtop.vcm) v(xtop.vcmi) v(xtop.x1p) v(xtop.x1n)
.endc
.end
"""


class Ringdown:
    """One ring-down at given trim codes, run and measured."""

    def __init__(self, env, q_code, f_code, samples=SAMPLES, step=STEP_V, name=None):
        self.q_code, self.f_code = q_code, f_code
        self.count = samples
        self.step = step
        self.fclk = float(env["SIGNOFF_FCLK"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.period = 1.0 / self.fclk
        self.env = env
        self.name = name or f"ringdown_q{q_code}_f{f_code}"

    def deck(self, vvp_path):
        logic, self.t_release = ctrl_cosim.fragment(self.q_code, self.f_code, self.fclk, self.vdd, vvp_path)
        t_step = self.t_release - 5e-9
        return DECK.format(
            q_code=self.q_code, f_code=self.f_code,
            header=self.env["SIGNOFF_HEADER"], netlist=self.env["SIGNOFF_NETLIST"], root=ROOT,
            vdd=self.vdd, logic=logic, control=ctrl_cosim.CONTROL,
            t_step=t_step, t_step_end=t_step + 1e-9, step_half=self.step / 2, step_half_neg=-self.step / 2,
            t_stop=self.t_release + (self.count + 2.5) * self.period,
            waves=self.name + ".txt", caps=self.name + "_caps.txt",
        )

    def run(self, workdir):
        vvp_path = os.path.join(os.path.abspath(workdir), "korq_ctrl.vvp")
        if not os.path.exists(vvp_path):
            vvp_path = ctrl_cosim.compile_logic(workdir)
        deck_path = os.path.join(workdir, self.name + ".sp")
        with open(deck_path, "w") as handle:
            handle.write(self.deck(vvp_path))
        print(f"running {self.name}", file=sys.stderr, flush=True)
        start = _child_cpu()
        log_path = os.path.join(workdir, self.name + ".log")
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
        self.cpu_s = _child_cpu() - start
        if result.returncode != 0:
            raise RuntimeError(f"{self.name}: ngspice exited {result.returncode}, see {log_path}")
        self.measure(os.path.join(workdir, self.name + ".txt"))
        caps_path = os.path.join(workdir, self.name + "_caps.txt")
        if not os.path.exists(caps_path):
            raise RuntimeError(f"{self.name}: no capacitor listing, see {log_path}")
        with open(caps_path) as listing:
            self.capacitors = capacitors.parse_show(listing.read())
        return self

    def measure(self, path):
        data = waves.read_wrdata(path)
        t = data["time"]
        v1 = data["v(voutp)"] - data["v(voutn)"]
        release_end, *ends = waves.phase_ends(t, data["v(xtop.phi2)"], self.vdd, self.t_release, self.count + 1)
        ends = np.array(ends)

        # V1 just before the top-plate switch opens at the end of phi2, from
        # the phi2 that ends one clock after the release edge: the one that
        # ends on it holds the reset state, which each OTA's offset moves as
        # rst falls, off the ring's trajectory
        instants = ends - 1e-9
        self.samples = waves.sample(t, v1, instants)
        self.sample_times = instants
        self.fit = fit.fit_ringdown(self.samples, self.fclk)

        # peak swing of each OTA output about vcm after release, settled: both
        # outputs taken 1 ns before every phase end (phi1 and phi2 falling),
        # where the next branch samples them
        ends1 = waves.phase_ends(t, data["v(xtop.phi1)"], self.vdd, self.t_release, self.count)
        settled = np.sort(np.concatenate([[release_end], ends[:-1], ends1])) - 1e-9
        vcm_settled = waves.sample(t, data["v(xtop.vcm)"], settled)
        self.swing1, self.swing2 = [
            max(abs(waves.sample(t, data[f"v({node})"], settled) - vcm_settled).max() for node in pair)
            for pair in (("voutp", "voutn"), ("xtop.v2p", "xtop.v2n"))
        ]
        # the whole waveform, switching glitches included
        after = t > self.t_release
        vcm = data["v(xtop.vcm)"][after]
        self.glitch1, self.glitch2 = [
            max(abs(data[f"v({node})"][after] - vcm).max() for node in pair)
            for pair in (("voutp", "voutn"), ("xtop.v2p", "xtop.v2n"))
        ]

        # reset: summing nodes at vcmi just before release; both output common
        # modes at the operating point (rst held) and one clock after release
        before = self.t_release - self.period / 4
        vcmi = waves.sample(t, data["v(xtop.vcmi)"], [before])[0]
        sums = [waves.sample(t, data[f"v(xtop.x1{side})"], [before])[0] for side in "pn"]
        self.reset_sum_error = max(abs(value - vcmi) for value in sums)
        after_one = release_end - 1e-9
        pairs = (("voutp", "voutn"), ("xtop.v2p", "xtop.v2n"))
        cms = [(data[f"v({p})"] + data[f"v({n})"]) / 2 for p, n in pairs]
        vcm_wave = data["v(xtop.vcm)"]
        self.op_cm = [float(cm[0]) for cm in cms]
        self.release_cm = [float(waves.sample(t, cm, [after_one])[0]) for cm in cms]
        self.release_cm_error = max(abs(value - waves.sample(t, vcm_wave, [after_one])[0])
                                    for value in self.release_cm)

        # bottom-plate kicks: the largest common-mode excursion of either OTA
        # after the first four clocks, against its settled common mode at the
        # sampling instants; and the worst common-mode error at those instants,
        # each phase's instants against their own mean over the last 16 clocks,
        # since the refresh steps the common mode by a few mV between phases
        late = t > self.t_release + 4 * self.period
        late_instants = settled[settled > self.t_release + 4 * self.period]
        self.kick = 0.0
        self.sample_cm_error = 0.0
        for cm in cms:
            at_samples = waves.sample(t, cm, late_instants)
            for phase in (0, 1):
                values = at_samples[phase::2]
                final = values[-16:].mean()
                self.kick = max(self.kick, float(abs(cm[late] - final).max()))
                self.sample_cm_error = max(self.sample_cm_error, float(abs(values - final).max()))
        self.peak = abs(self.samples).max()

        with open(path.replace(".txt", ".samples"), "w") as handle:
            handle.write("# time_s v1_diff_v\n")
            for instant, value in zip(instants, self.samples):
                handle.write(f"{instant:.12e} {value:.9e}\n")


def _child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system
