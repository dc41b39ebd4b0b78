"""Korq model against the transistor ring-down at the mid trim codes."""

import dataclasses
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import deckrun  # noqa: E402
from korq import blocks, capacitors, fit, resonator, waves  # noqa: E402
from ringdown import MID_CODES, MID_SAMPLES, Ringdown  # noqa: E402

NOISE_BAND = (400e3, 600e3)

# The bias current into ibias is 10 uA in every deck of this bench, as in the
# datasheet. A run that sets the parameter ibias (amperes: signoff sim ...
# --at ibias=3.5e-5, make model-terms, outside CI) feeds all of them, the
# block decks and the ring-down alike, with that current instead: at a
# higher bias the OTAs' gain falls, at a lower one they settle less, and the
# model's finite-gain or settling term matters.
BIAS_LINES = {
    "model_q_ota.cir": ["ib vdd ibias 10u"],
    "ota_settle.cir": ["ib1 vdd ibias1 10u", "ib2 vdd ibias2 10u"],
    "ringdown": ["iib vdd ibias 10u"],
}
IBIAS = 10e-6


def bias_changes(deck, ibias):
    """The line changes that feed a deck with ibias (A); none at 10 uA."""
    if ibias == IBIAS:
        return {}
    return {line: line.replace(" 10u", f" {ibias:.6g}") for line in BIAS_LINES[deck]}


class BiasedRingdown(Ringdown):
    """The ring-down with the bias current of this run."""

    def __init__(self, env, *args, ibias=IBIAS, **kwargs):
        super().__init__(env, *args, **kwargs)
        self.ibias = ibias

    def deck(self, vvp_path):
        return deckrun.change_lines(super().deck(vvp_path), bias_changes("ringdown", self.ibias), self.name)


def main():
    env = os.environ
    workdir = env.get("SIGNOFF_DIR", os.getcwd())
    fclk = float(env["SIGNOFF_FCLK"])
    temperature = float(env["SIGNOFF_TEMP"])
    ibias = float(env.get("SIGNOFF_IBIAS", IBIAS))
    if not 0 < ibias <= 1e-3:
        raise ValueError(f"ibias = {ibias!r} A: give the bias current in amperes, up to 1 mA")

    # OTA gain, feedback factor, crossover and noise in each integrator
    figures = deckrun.run("model_q_ota.cir", "model_q_ota", workdir, env, bias_changes("model_q_ota.cir", ibias))
    with open(os.path.join(workdir, "model_q_ota_caps.txt")) as listing:
        load_caps = capacitors.parse_show(listing.read())
    otas = blocks.ota_figures(figures, load_caps,
                              [os.path.join(workdir, f"model_q_noise{k}.txt") for k in (1, 2)])

    # settling residue at the sampling instant of each integrating phase
    deckrun.run("ota_settle.cir", "model_q_settle", workdir, env, bias_changes("ota_settle.cir", ibias))
    residues = blocks.settling_residues(waves.read_wrdata(os.path.join(workdir, "ota_settle.txt")),
                                        float(env["SIGNOFF_VDD"]), fclk)

    # the transistor ring-down, with its capacitors as this run draws them
    ringdown = BiasedRingdown(env, *MID_CODES, samples=MID_SAMPLES, ibias=ibias).run(workdir)
    parasitics = {"cn1": otas[0].parasitic, "cn2": otas[1].parasitic}
    arrays = capacitors.arrays(ringdown.capacitors, parasitics=parasitics)
    caps = arrays.at(MID_CODES)

    amplifiers = [resonator.Amplifier(gain=ota.gain, settle=residue.settle, settle_hold=residue.settle_hold)
                  for ota, residue in zip(otas, residues)]
    f0_model, q_model = resonator.predict(caps, fclk, *amplifiers)
    f0_ideal, q_ideal = resonator.predict(caps, fclk)

    ota_noise = [ota.sampled_noise_v2 for ota in otas]
    noise = resonator.output_noise(caps, fclk, temperature, NOISE_BAND, *amplifiers, ota_noise_v2=ota_noise)
    noise_ktc = resonator.output_noise(caps, fclk, temperature, NOISE_BAND, *amplifiers)

    print(f"ibias_ua = {ibias * 1e6:.4g}")
    for index, (ota, residue) in enumerate(zip(otas, residues), start=1):
        print(f"gain{index}_db = {20 * math.log10(ota.gain):.4g}")
        print(f"beta{index} = {ota.beta:.4g}")
        print(f"cn{index}_ff = {ota.parasitic * 1e15:.4g}")
        print(f"settle{index} = {residue.settle:.3g}")
        print(f"settle_hold{index} = {residue.settle_hold:.3g}")
        print(f"ota{index}_noise_uv = {math.sqrt(ota.sampled_noise_v2) * 1e6:.4g}")
    print(f"ci1_pf = {caps.ci1 * 1e12:.5g}")
    print(f"ci2_pf = {caps.ci2 * 1e12:.5g}")
    print(f"cq_pf = {caps.cq * 1e12:.5g}")
    print(f"q_ideal = {q_ideal:.5g}")
    print(f"f0_ideal_hz = {f0_ideal:.6g}")
    print(f"q_model = {q_model:.5g}")
    print(f"f0_model_hz = {f0_model:.6g}")
    print(f"q_ringdown = {ringdown.fit.q:.5g}")
    print(f"f0_ringdown_hz = {ringdown.fit.f0_hz:.6g}")
    print(f"peak_ringdown_v = {ringdown.peak:.4g}")
    print(f"q_model_err_pct = {100 * (q_model / ringdown.fit.q - 1):.4g}")
    print(f"f0_model_err_pct = {100 * (f0_model / ringdown.fit.f0_hz - 1):.4g}")
    # the ideal capacitor-ratio model (infinite gain, settled) beside it: row 7
    # tells the finite-gain and settling terms apart only where these differ
    print(f"q_ideal_err_pct = {100 * (q_ideal / ringdown.fit.q - 1):.4g}")
    print(f"f0_ideal_err_pct = {100 * (f0_ideal / ringdown.fit.f0_hz - 1):.4g}")
    # an estimate: ngspice has no periodic noise analysis
    print(f"noise_ktc_uvrms = {noise_ktc * 1e6:.4g}")
    print(f"noise_uvrms = {noise * 1e6:.4g}")
    # the model as this run measured it, for the records outside CI
    with open(os.path.join(workdir, "model_q_model.json"), "w") as handle:
        json.dump({"fclk": fclk, "temperature_c": temperature, "ibias": ibias, "codes": list(MID_CODES),
                   "arrays": dataclasses.asdict(arrays),
                   "amplifiers": [dataclasses.asdict(amplifier) for amplifier in amplifiers],
                   "ota_noise_v2": ota_noise}, handle, indent=1)
    np.savetxt(os.path.join(workdir, "model_q_caps.txt"),
               [[caps.cin, caps.ca, caps.cq, caps.ci1, caps.cb, caps.ci2, caps.cn1, caps.cn2]],
               header="cin ca cq ci1 cb ci2 cn1 cn2 (F), one side, mid codes")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, waves.WaveError, capacitors.CapacitorError, blocks.BlockError,
            RuntimeError, OSError, ValueError) as error:
        print(f"model_q: {error}", file=sys.stderr)
        sys.exit(1)
