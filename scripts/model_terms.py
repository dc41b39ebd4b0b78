"""Row 7 where the model's terms matter: the model, the ideal capacitor-ratio
model and the transistor ring-down, side by side.

Generator of doc/model_terms.md (make model-terms). Two commands:

python scripts/model_terms.py on-copy PATCH "COMMAND"
    copies the project into a temporary folder (build/ only its gds and
    extracted netlists, .venv as a link to the project's), applies PATCH
    there with patch -p1 (a planted fault, which must say in its first lines
    that it is a deliberate test bug), runs COMMAND in the copy with bash,
    removes the copy and exits with COMMAND's status. The project itself is
    never patched.

python scripts/model_terms.py record OUT RUN "COMMAND" [RUN "COMMAND" ...]
    writes OUT: for each RUN (a signoff sim folder of model_q, made by
    COMMAND) one table with a line a run folder, from its command.log, and
    the ring-down's Q fitted to each half of the samples that the run saved.
"""

import datetime
import json
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from korq import fit  # noqa: E402
from record_runs import figures, run_folders  # noqa: E402

BENCH = "model_q"
# the columns of each table, as model_q prints them
COLUMNS = ("ibias_ua", "gain1_db", "gain2_db", "settle1", "settle2",
           "q_ringdown", "q_ideal", "q_model", "q_ideal_err_pct", "q_model_err_pct")
# and the ring-down's Q fitted to the first and to the last half of its
# samples (the first from 0.4 V peak, the last from about a third of that):
# a linear circuit gives both the same Q
RINGDOWN_SAMPLES = "ringdown_q8_f4.samples"
HALVES = ("q_ring_first_half", "q_ring_last_half")
# what the copy takes of build/: the drawn and extracted OTA that the
# configurations simulate
BUILD_KEPT = ("gds", "extracted")


def copy_project(target):
    """The project's files in target, build/ only as BUILD_KEPT, .venv linked."""
    def ignore(folder, names):
        if os.path.abspath(folder) == ROOT:
            return {".git", ".venv", "build"} & set(names)
        return {"__pycache__"} & set(names)

    shutil.copytree(ROOT, target, symlinks=True, ignore=ignore)
    for name in BUILD_KEPT:
        source = os.path.join(ROOT, "build", name)
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(target, "build", name), symlinks=True)
    venv = os.path.join(ROOT, ".venv")
    if os.path.exists(venv):
        os.symlink(os.path.realpath(venv), os.path.join(target, ".venv"))


def on_copy(patch, command):
    """COMMAND's exit status, run in a patched copy of the project."""
    patch = os.path.abspath(patch)
    with open(patch) as handle:
        head = "".join(handle.readlines()[:10])
    if "deliberate" not in head.lower():
        raise SystemExit(f"model_terms: {patch} does not say in its first lines that it is a deliberate test bug")
    parent = tempfile.mkdtemp(prefix="korq_fault_")
    try:
        copy = os.path.join(parent, "korq")
        copy_project(copy)
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", patch], cwd=copy, check=True)
        environment = dict(os.environ, PYTHONPATH=os.path.join(copy, "model"), PWD=copy)
        print(f"model_terms: running in {copy}: {command}", flush=True)
        return subprocess.run(["bash", "-eo", "pipefail", "-c", command], cwd=copy, env=environment).returncode
    finally:
        shutil.rmtree(parent, ignore_errors=True)


def halves(path, fclk):
    """Q of the ring-down fitted to the first and to the last half of its samples."""
    v = np.loadtxt(path, ndmin=2)[:, 1]
    half = len(v) // 2
    return [fit.fit_ringdown(part, fclk).q for part in (v[:half], v[half:2 * half])]


def table(run):
    """The lines of one run's table and the time of its newest log."""
    folder, names = run_folders(run, BENCH, "model_terms")
    header = COLUMNS + HALVES
    lines = ["| Run folder | " + " | ".join(header) + " |", "|---|" + "---|" * len(header)]
    newest = 0.0
    for name in names:
        path = os.path.join(folder, name, "command.log")
        if not os.path.exists(path):
            lines.append(f"| {name} | " + " | ".join(["no log"] * len(header)) + " |")
            continue
        newest = max(newest, os.path.getmtime(path))
        values = figures(path)
        cells = [f"{values[column][-1]:.4g}" if column in values else "not printed" for column in COLUMNS]
        samples = os.path.join(folder, name, RINGDOWN_SAMPLES)
        json_path = os.path.join(folder, name, "model_q_model.json")
        if os.path.exists(samples) and os.path.exists(json_path):
            with open(json_path) as handle:
                fclk = float(json.load(handle)["fclk"])
            cells += [f"{q:.4g}" for q in halves(samples, fclk)]
        else:
            cells += ["no samples"] * len(HALVES)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines, newest


def record(out, runs):
    """Write out from [(run, command), ...]."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    text = [f"Generated by scripts/model_terms.py (make model-terms) at commit {commit or 'unknown'} from the "
            "runs below. Do not edit by hand.", "",
            "Each line is one run of model_q at the mid codes: q_ringdown is the transistor ring-down's Q, "
            "q_model the model's with each OTA's measured gain and settling residues (settle1, settle2: the "
            "fraction of a step left at the sampling instant), q_ideal the ideal capacitor-ratio model's "
            "(infinite gain, settled OTAs), each error against the ring-down in percent; q_ring_first_half "
            "and q_ring_last_half are the ring-down's Q fitted to the first and to the last half of its "
            "samples, the same where the circuit is linear. Row 7 asks for "
            "q_model_err_pct within +-2% at the datasheet's 10 uA into ibias. At 35 uA into ibias the OTAs' "
            "gain is lower (the finite-gain term), at 3 uA they settle less (the settling term), and the "
            "planted fault lowers their gain at 10 uA: where q_ideal_err_pct is large, q_model_err_pct "
            "shows whether the model's terms account for it."]
    for run, command in runs:
        lines, newest = table(run)
        stamp = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text += ["", f"`{command}`, runs in {run}, last log {stamp}:", "", *lines]
    with open(out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"model_terms: wrote {out}")


def main(argv):
    if len(argv) == 4 and argv[1] == "on-copy":
        sys.exit(on_copy(argv[2], argv[3]))
    if len(argv) >= 5 and argv[1] == "record" and len(argv) % 2 == 1:
        record(argv[2], list(zip(argv[3::2], argv[4::2])))
        return
    raise SystemExit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
