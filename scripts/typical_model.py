"""Write the typical model file that the trim pick reads (korq.trim.load_model).

It holds korq_top's capacitor arrays at tt, as a sign-off run at tt with no
mismatch sample draws them (ngspice's `show c` listing, parsed by
korq.capacitors), each the mean of its p and n sides, and ideal OTAs, as the
in-run pick had them. The run is named on the command line: make
typical-model runs cap_samples (the listing alone, no analysis) at tt; the
mid-code ring-down of filter_trim or model_q at tt lists the same capacitors,
and every listing found in the run must give the same arrays.

usage: python scripts/typical_model.py RUN OUT --command "the run's command"
"""

import argparse
import dataclasses
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from korq import capacitors, trim  # noqa: E402

# the listings of korq_top at tt that a run folder may hold
LISTINGS = (
    "spec/cap_samples/tt/cap_samples_caps.txt",
    "spec/filter_trim/tt/ringdown_q8_f4_caps.txt",
    "spec/model_q/tt/ringdown_q8_f4_caps.txt",
)


def commit_line():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=ROOT).stdout.strip()
    return commit + (" with uncommitted changes" if changed else "")


def arrays_of_run(run):
    """(arrays, listing paths) from the tt listings in a run folder."""
    found = [path for path in LISTINGS if os.path.exists(os.path.join(run, path))]
    if not found:
        raise capacitors.CapacitorError(f"{run}: none of {', '.join(LISTINGS)}")
    results = []
    for path in found:
        with open(os.path.join(run, path)) as listing:
            results.append(capacitors.arrays(capacitors.parse_show(listing.read())))
    if any(result != results[0] for result in results[1:]):
        raise capacitors.CapacitorError(f"{run}: the listings {', '.join(found)} give different arrays")
    return results[0], found


def femtofarads(value):
    """A capacitance in fF, rounded to 9 significant digits (the listing's float noise off)."""
    return float(f"{value * 1e15:.9g}")


def model_data(arrays, command, listings, commit):
    fields = {}
    for name in trim.ARRAY_FIELDS:
        value = getattr(arrays, name)
        if isinstance(value, tuple):
            fields[name] = [femtofarads(unit) for unit in value]
        else:
            fields[name] = femtofarads(value)
    return {
        "generated": f"by scripts/typical_model.py (make typical-model) at commit {commit}, from the run "
                     f"`{command}`, listing {' and '.join(listings)}. Do not edit by hand.",
        "format": trim.MODEL_FORMAT,
        "corner": "tt, no mismatch sample",
        "about": "korq_top's capacitor arrays, each the mean of its p and n sides, in fF: the fixed part "
                 "and the units that each code bit adds (bit 0 first); no parasitics; amplifiers empty "
                 "means ideal OTAs. The trim pick scales a measured pole by this model's steps between "
                 "codes (korq.trim.model_steps).",
        "arrays_ff": fields,
        "amplifiers": [],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run folder at tt holding a capacitor listing")
    parser.add_argument("out", help="the model file to write (model/korq/typical.json)")
    parser.add_argument("--command", required=True,
                        help="the command that made the run, for the file's header")
    arguments = parser.parse_args(argv)
    try:
        arrays, listings = arrays_of_run(arguments.run)
    except (capacitors.CapacitorError, OSError) as error:
        print(f"typical_model: {error}", file=sys.stderr)
        return 1
    data = model_data(arrays, arguments.command, listings, commit_line())
    with open(arguments.out, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    # the file must read back as the arrays it came from, to the rounding
    read, _ = trim.load_model(arguments.out)
    for name, value in dataclasses.asdict(read).items():
        expected = getattr(arrays, name)
        pairs = zip(value, expected) if isinstance(value, tuple) else [(value, expected)]
        if any(abs(a - b) > 1e-8 * abs(b) for a, b in pairs):
            print(f"typical_model: {arguments.out}: {name} reads back as {value}, not {expected}",
                  file=sys.stderr)
            return 1
    print(f"wrote {arguments.out} from {', '.join(os.path.join(arguments.run, path) for path in listings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
