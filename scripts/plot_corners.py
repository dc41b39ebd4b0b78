"""Plot f0 and Q over corners, before and after trim."""

import argparse
import csv
import math
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "korq.limits.toml")
HEADER = ["row", "where", "value", "unit", "netlist"]
F0_TARGET = 500e3
Q_TARGET = 5.0
# map each figure to (panel, stage, conversion to an error in %)
FIGURES = {
    "filter_trim.f0_untrimmed_hz": ("f0", "before", lambda value: 100 * (value / F0_TARGET - 1)),
    "filter_trim.q_untrimmed": ("Q", "before", lambda value: 100 * (value / Q_TARGET - 1)),
    "filter_trim.f0_err_pct": ("f0", "after", lambda value: value),
    "filter_trim.q_err_pct": ("Q", "after", lambda value: value),
}


def spec_rows(path):
    """Rows of the specification that judge the four figures, as name: figure, and their limits."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    rows, limits = {}, {}
    for spec in specs:
        figure = spec.get("figure")
        if figure in FIGURES and "at" not in spec and not spec.get("stretch"):
            rows[spec["name"]] = figure
            panel, stage, convert = FIGURES[figure]
            for bound in ("min", "max"):
                if bound in spec:
                    limits.setdefault((panel, stage), set()).add(convert(float(spec[bound])))
    if set(rows.values()) != set(FIGURES):
        raise ValueError(f"{path}: no rows for {sorted(set(FIGURES) - set(rows.values()))}")
    return rows, limits


def read_values(path, rows):
    """Errors in % by (panel, stage) as lists of (where, value), from a run's spec/values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: line 1 is not the header '{','.join(HEADER)}'")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ValueError(f"{path}: line {number} has {len(line)} fields, expected {len(HEADER)}")
        if line[0] not in rows:
            continue
        try:
            value = float(line[2])
        except ValueError:
            raise ValueError(f"{path}: line {number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: {line[2]} is not finite")
        panel, stage, convert = FIGURES[rows[line[0]]]
        entry = (line[1], convert(value))
        if entry not in values.setdefault((panel, stage), []):
            values[(panel, stage)].append(entry)
    missing = [f"{panel} {stage} trim" for panel in ("f0", "Q") for stage in ("before", "after")
               if not values.get((panel, stage))]
    if missing:
        raise ValueError(f"{path}: no values for {', '.join(missing)} (has filter_trim run?)")
    return values


def add_untrimmed_from_logs(values, folder):
    """Before-trim values of places that have only after-trim rows, from filter_trim's own log."""
    for panel, name in (("f0", "f0_untrimmed_hz"), ("Q", "q_untrimmed")):
        known = {where for where, _ in values[(panel, "before")]}
        for where in [where for where, _ in values[(panel, "after")] if where not in known]:
            log = os.path.join(folder, "filter_trim", where.replace(" ", "_"), "command.log")
            if not os.path.isfile(log):
                print(f"plot_corners: no untrimmed {panel} for {where}: no {log}")
                continue
            with open(log) as handle:
                found = [line.split("=", 1)[1] for line in handle if line.split("=", 1)[0].strip() == name]
            try:
                value = float(found[0]) if len(found) == 1 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"{log}: no single number for {name}")
            values[(panel, "before")].append((where, FIGURES[f"filter_trim.{name}"][2](value)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="f0 and Q errors over corners and samples, before and after trim")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("run", help="run description for the footer")
    parser.add_argument("--limits", default=LIMITS, help="specification limits (default signoff/korq.limits.toml)")
    args = parser.parse_args(argv)
    try:
        rows, limits = spec_rows(args.limits)
        values = read_values(args.values, rows)
        add_untrimmed_from_logs(values, os.path.dirname(os.path.abspath(args.values)))
    except ValueError as error:
        print(f"plot_corners: {error}", file=sys.stderr)
        return 1
    places = []
    for entries in values.values():
        places += [where for where, _ in entries if where not in places]
    labels = [where.replace(" sample ", " s") for where in places]

    fig, axes = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100)
    for ax, panel in zip(axes, ("f0", "Q")):
        for stage, style in (("before", dict(marker="o", mfc="none", color="0.5")),
                             ("after", dict(marker="o", color="C0"))):
            entries = values[(panel, stage)]
            ax.plot([places.index(where) for where, _ in entries], [value for _, value in entries],
                    ls="none", ms=5, label=f"{stage} trim", **style)
            for limit in sorted(limits.get((panel, stage), ())):
                ax.axhline(limit, lw=0.8, ls="--" if stage == "before" else "-",
                           color="0.5" if stage == "before" else "C3")
        ax.set_xticks(range(len(places)), labels, rotation=60, fontsize=7)
        ax.tick_params(axis="y", labelsize=7)
        ax.grid(alpha=0.3, lw=0.4)
        target = f"{F0_TARGET / 1e3:g} kHz" if panel == "f0" else f"{Q_TARGET:g}"
        ax.set_title(f"{panel} error from {target} (%)", fontsize=8)
    axes[0].legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, f"generated by scripts/plot_corners.py from {args.run}; lines: limits after trim (solid), "
             "before trim (dashed)", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(args.output)

    for panel, stage in (("f0", "before"), ("f0", "after"), ("Q", "before"), ("Q", "after")):
        worst = max(values[(panel, stage)], key=lambda entry: abs(entry[1]))
        print(f"{panel.lower()}_{stage}_worst_pct = {worst[1]:.4g}")
        print(f"{panel.lower()}_{stage}_worst_at = {worst[0]}")
    print(f"plot_corners: {len(places)} corners and samples, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
