"""Capacitor mismatch record: the model's parts through the trim, beside the
kit's mismatch samples.

Generator of doc/model_mismatch.md (make cap-mismatch). It draws PARTS parts
with korq.mismatch (seed SEED), measures each at the mid codes, picks its
codes with steps that do not know its draw (the nominal unit counts, and the
model with nominal units), and judges it at those codes against rows 4 and 5
of the specification. It then reads every mismatch sample of a cap_samples
run (records/korq_records.toml) and sets its spread beside the model's.
Usage:
python scripts/cap_mismatch.py OUT --parts N --seed S --samples-run RUN --command "the command that made RUN"
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import time

import numpy as np
from scipy import stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from korq import capacitors, mismatch, trim  # noqa: E402

FCLK = 8e6
F0_TARGET = FCLK / 16
Q_TARGET = 5.0
# rows 4 and 5 of the specification: f0 within 1% of 500 kHz, Q within 3% of 5
F0_LIMIT_PCT = 1.0
Q_LIMIT_PCT = 3.0
LISTING = "cap_samples_caps.txt"
SAMPLE = re.compile(r"_sample_(\d+)$")
# failures listed one a line up to this count, the rest counted
LISTED_FAILURES = 100


def side_ratios(side):
    """Cq / CI1 and Ca Cb / (CI1 CI2) of one side at the mid codes."""
    caps = side.at(trim.MID_CODES)
    return caps.cq / caps.ci1, caps.ca * caps.cb / (caps.ci1 * caps.ci2)


def errors_pct(result):
    return 100 * (result.f0 / F0_TARGET - 1), 100 * (result.q / Q_TARGET - 1)


def inside(result):
    if result.codes is None:
        return False
    f0_error, q_error = errors_pct(result)
    return abs(f0_error) <= F0_LIMIT_PCT and abs(q_error) <= Q_LIMIT_PCT


def model_run(count, seed):
    """Every part's figures and its two trims."""
    parts = mismatch.parts(count, seed)
    steps = {"nominal unit counts": trim.nominal_steps, "model with nominal units": mismatch.typical_steps()}
    figures = {"side_q": [], "side_ab": [], "f0": [], "q": [], "f0_second": [], "q_second": []}
    results = {name: [] for name in steps}
    for index, sides in enumerate(parts):
        for side in sides:
            q_ratio, ab_ratio = side_ratios(side)
            figures["side_q"].append(q_ratio)
            figures["side_ab"].append(ab_ratio)
        for name, part_steps in steps.items():
            results[name].append(mismatch.trim_part(sides, FCLK, part_steps))
        measured = results["nominal unit counts"][-1]
        f0, q = measured.f0_untrimmed, measured.q_untrimmed
        figures["f0"].append(f0)
        figures["q"].append(q)

        # the mean of the sides' capacitors against the mean of their coefficients
        mean = capacitors.mean_of_sides(*sides)
        f0_mean, q_mean = trim.f0_and_q(mismatch.pole((mean, mean), trim.MID_CODES), FCLK)
        figures["f0_second"].append(f0_mean / f0 - 1)
        figures["q_second"].append(q_mean / q - 1)
        if (index + 1) % 2000 == 0:
            print(f"cap_mismatch: {index + 1} of {count} parts", file=sys.stderr, flush=True)
    return {name: np.array(values) for name, values in figures.items()}, results


def sample_folders(run):
    folder = os.path.join(run, "spec", "cap_samples")
    paths = glob.glob(os.path.join(folder, "*_sample_*", LISTING))
    if len(paths) < 2:
        raise SystemExit(f"cap_mismatch: {folder} holds {len(paths)} sample listings: "
                         "run cap_samples with samples")
    return sorted(paths, key=lambda path: int(SAMPLE.search(os.path.dirname(path)).group(1)))


def sample_run(run):
    """Each sample's figures, and every unit's deviation from its nominal by unit side."""
    figures = {"side_q": [], "side_ab": [], "f0": [], "q": [], "side_q_p": [], "side_q_n": []}
    units = {}
    paths = sample_folders(run)
    for path in paths:
        try:
            with open(path) as listing:
                values = capacitors.parse_show(listing.read())
            sides = capacitors.sides(values)
        except capacitors.CapacitorError as error:
            raise SystemExit(f"cap_mismatch: {path}: {error}") from None
        for side, name in zip(sides, ("p", "n")):
            q_ratio, ab_ratio = side_ratios(side)
            figures["side_q"].append(q_ratio)
            figures["side_ab"].append(ab_ratio)
            figures[f"side_q_{name}"].append(q_ratio)
        f0, q = trim.f0_and_q(mismatch.pole(sides, trim.MID_CODES), FCLK)
        figures["f0"].append(f0)
        figures["q"].append(q)
        for branch, instances in capacitors.BRANCHES.items():
            side_um = mismatch.BRANCHES[branch].side_um
            nominal = mismatch.unit_capacitance(side_um)
            for instance in instances:
                head = f"c.xtop.{instance}."
                units.setdefault(side_um, []).extend(
                    value / nominal - 1 for name, value in values.items() if name.startswith(head))
    return len(paths), {name: np.array(values) for name, values in figures.items()}, \
        {side: np.array(values) for side, values in units.items()}


def sigma_interval(values):
    """Standard deviation and its 95% interval (chi-square)."""
    count = len(values)
    sigma = np.std(values, ddof=1)
    low = sigma * math.sqrt((count - 1) / stats.chi2.ppf(0.975, count - 1))
    high = sigma * math.sqrt((count - 1) / stats.chi2.ppf(0.025, count - 1))
    return sigma, low, high


def nominal_figures():
    side = mismatch.nominal_side()
    f0, q = trim.f0_and_q(mismatch.pole((side, side), trim.MID_CODES), FCLK)
    q_ratio, ab_ratio = side_ratios(side)
    return {"side_q": q_ratio, "side_ab": ab_ratio, "f0": f0, "q": q}


def commit_line():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=ROOT).stdout.split("\n")
    changed = [line for line in changed if line.strip() and not line.endswith("doc/model_mismatch.md")]
    return commit + (" with uncommitted changes" if changed else "")


def write(out, arguments, figures, results, samples, cpu_s):
    nominal = nominal_figures()
    count = arguments.parts
    lines = [
        f"Generated by scripts/cap_mismatch.py (make cap-mismatch) at commit {commit_line()}, from "
        f"`python scripts/cap_mismatch.py {out} --parts {count} --seed {arguments.seed} "
        f"--samples-run {arguments.samples_run}` and `{arguments.command}`. Do not edit by hand.",
        "",
        "# Capacitor mismatch: the model's draw and the kit's samples",
        "",
        "Each unit capacitor of the model is drawn as the kit's MIM model draws it, "
        "C = C0 (1 + sw_mm_cmim g / (w + dw)) for a square unit of side w, with the kit's "
        f"sw_mm_cmim = {mismatch.MATCHING_UM:g} um, dw = {mismatch.EDGE_UM} um and g a standard normal "
        "draw (korq.mismatch). The p and n sides are drawn apart, and the differential circuit takes "
        "the mean of its sides' resonator coefficients. The figures below use ideal OTAs and no "
        "parasitics, so they give the capacitors' part alone.",
        "",
        "| Unit side (um) | C0 (fF) | sigma of a unit (%) |",
        "|---|---|---|",
    ]
    for side_um in sorted({branch.side_um for branch in mismatch.BRANCHES.values()}):
        lines.append(f"| {side_um} | {mismatch.unit_capacitance(side_um) * 1e15:.4g} | "
                     f"{100 * mismatch.unit_sigma(side_um):.4f} |")

    # untrimmed spread
    lines += [
        "",
        "## Untrimmed, at the mid codes (8, 4)",
        "",
        f"{count} parts, seed {arguments.seed}, fclk {FCLK / 1e6:g} MHz.",
        "",
        "| Figure | Nominal | Mean | Sigma | Sigma (% of nominal) | Lowest | Highest |",
        "|---|---|---|---|---|---|---|",
    ]
    for key, label, scale, unit in (("f0", "f0", 1e-3, " kHz"), ("q", "Q", 1, "")):
        values = figures[key]
        sigma = values.std(ddof=1)
        lines.append(f"| {label} | {nominal[key] * scale:.5f}{unit} | {values.mean() * scale:.5f}{unit} | "
                     f"{sigma * scale:.5f}{unit} | {100 * sigma / nominal[key]:.4f} | "
                     f"{values.min() * scale:.5f}{unit} | {values.max() * scale:.5f}{unit} |")

    # trimmed
    lines += [
        "",
        "## After trim",
        "",
        "Each part is measured at the mid codes, its codes are picked by korq.trim's pick_codes with "
        "steps that do not know its draw, and it is judged at those codes with its own draw: rows 4 "
        f"and 5 of the specification hold f0 within {F0_LIMIT_PCT:g}% of {F0_TARGET / 1e3:g} kHz and Q "
        f"within {Q_LIMIT_PCT:g}% of {Q_TARGET:g}. The steps are either the nominal unit counts "
        "(trim.nominal_steps) or the model with every unit at C0, the same for every part. The "
        "measurement is exact (no fit error).",
        "",
        "| Steps of the pick | Parts | Inside rows 4 and 5 | Out of trim range | Outside row 4 | "
        "Outside row 5 | f0 error after trim (%) | Q error after trim (%) | Codes picked (q, f): parts |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for name, part_results in results.items():
        picked = [result for result in part_results if result.codes is not None]
        f0_errors = np.array([errors_pct(result)[0] for result in picked])
        q_errors = np.array([errors_pct(result)[1] for result in picked])
        codes = {}
        for result in picked:
            codes[result.codes] = codes.get(result.codes, 0) + 1
        code_text = ", ".join(f"({k}, {j}): {number}" for (k, j), number in sorted(codes.items()))
        f0_range = f"{f0_errors.min():+.3f} to {f0_errors.max():+.3f}" if picked else "none"
        q_range = f"{q_errors.min():+.3f} to {q_errors.max():+.3f}" if picked else "none"
        outside_f0 = int(np.sum(np.abs(f0_errors) > F0_LIMIT_PCT))
        outside_q = int(np.sum(np.abs(q_errors) > Q_LIMIT_PCT))
        lines.append(f"| {name} | {len(part_results)} | {sum(inside(result) for result in part_results)} | "
                     f"{len(part_results) - len(picked)} | {outside_f0} | {outside_q} | {f0_range} | "
                     f"{q_range} | {code_text} |")
        failures += [(name, index, result) for index, result in enumerate(part_results) if not inside(result)]

    lines += ["", "### Failures", ""]
    if not failures:
        lines.append(f"No part failed: the trim brought all {count} parts inside rows 4 and 5 "
                     "with either steps.")
    else:
        lines += ["| Steps | Part | f0 untrimmed (kHz) | Q untrimmed | Codes | f0 error (%) | Q error (%) "
                  "| Reason |",
                  "|---|---|---|---|---|---|---|---|"]
        for name, index, result in failures[:LISTED_FAILURES]:
            f0_error, q_error = errors_pct(result) if result.codes else (math.nan, math.nan)
            lines.append(f"| {name} | {index} | {result.f0_untrimmed / 1e3:.4f} | {result.q_untrimmed:.4f} | "
                         f"{result.codes} | {f0_error:+.3f} | {q_error:+.3f} | "
                         f"{result.reason or 'outside the rows'} |")
        if len(failures) > LISTED_FAILURES:
            lines.append(f"\n{len(failures) - LISTED_FAILURES} more failures are not listed.")

    # the kit's samples
    sample_count, sample_figures, units = samples
    lines += [
        "",
        "## Beside the kit's mismatch samples",
        "",
        f"{sample_count} mismatch samples of cap_samples at tt list every capacitor of korq_top as "
        "ngspice draws it in that sample, and go through the same model. The per-unit rows pool "
        "every unit of both sides of every sample, against the nominal C0. The interval is the "
        "samples' 95% confidence interval of sigma.",
        "",
        "| Figure | Model sigma (%) | Samples | Samples' sigma (%) | 95% interval (%) | Samples / model |",
        "|---|---|---|---|---|---|",
    ]
    for side_um in sorted(units):
        deviations = units[side_um]
        sigma, low, high = sigma_interval(deviations)
        model_sigma = mismatch.unit_sigma(side_um)
        lines.append(f"| a {side_um} um unit | {100 * model_sigma:.4f} | {len(deviations)} units | "
                     f"{100 * sigma:.4f} | {100 * low:.4f} to {100 * high:.4f} | {sigma / model_sigma:.3f} |")
    for key, label in (("side_q", "Cq / CI1 of a side, mid codes"),
                       ("side_ab", "Ca Cb / (CI1 CI2) of a side, mid codes"),
                       ("f0", "f0 at the mid codes"), ("q", "Q at the mid codes")):
        model_sigma = figures[key].std(ddof=1) / nominal[key]
        sigma, low, high = sigma_interval(sample_figures[key] / nominal[key])
        number = len(sample_figures[key])
        what = f"{number} sides" if key.startswith("side") else f"{number} samples"
        lines.append(f"| {label} | {100 * model_sigma:.4f} | {what} | {100 * sigma:.4f} | "
                     f"{100 * low:.4f} to {100 * high:.4f} | {sigma / model_sigma:.3f} |")
    correlation = np.corrcoef(sample_figures["side_q_p"], sample_figures["side_q_n"])[0, 1]
    lines += [
        "",
        f"The correlation of the p and n sides' Cq / CI1 over the {sample_count} samples is "
        f"{correlation:+.3f} (sides drawn apart stay within +-{1.96 / math.sqrt(sample_count):.3f} in 95% "
        f"of such runs). The samples' mean f0 and Q at the mid codes are "
        f"{sample_figures['f0'].mean() / 1e3:.5f} kHz and {sample_figures['q'].mean():.5f}.",
    ]

    # the differential form's second order
    lines += [
        "",
        "## The differential circuit's form",
        "",
        "The mean of the sides' capacitors (capacitors.arrays) and the mean of the sides' coefficients "
        "agree to first order in the mismatch. Over the model's parts they differ by at most "
        f"{100 * np.abs(figures['f0_second']).max():.2g}% in f0 and "
        f"{100 * np.abs(figures['q_second']).max():.2g}% "
        "in Q at the mid codes.",
        "",
        f"The model's {count} parts took {cpu_s:.1f} s of CPU.",
    ]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"cap_mismatch: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/cap_mismatch.py",
                                     description=__doc__.split("\n")[0])
    parser.add_argument("out", help="the record to write (markdown)")
    parser.add_argument("--parts", type=int, default=10000, help="parts the model draws")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's draw")
    parser.add_argument("--samples-run", required=True, help="signoff sim folder of cap_samples with samples")
    parser.add_argument("--command", required=True, help="the command that made the samples' run")
    arguments = parser.parse_args(argv)
    if arguments.parts < 2:
        raise SystemExit("cap_mismatch: give at least 2 parts")

    samples = sample_run(arguments.samples_run)
    print(f"cap_mismatch: read {samples[0]} samples; drawing {arguments.parts} parts",
          file=sys.stderr, flush=True)
    start = time.process_time()
    figures, results = model_run(arguments.parts, arguments.seed)
    cpu_s = time.process_time() - start
    write(arguments.out, arguments, figures, results, samples, cpu_s)


if __name__ == "__main__":
    main()
