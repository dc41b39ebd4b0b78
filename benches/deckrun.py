"""Run a bench's own ngspice decks inside a command bench."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
BLOCK_INCLUDE = re.compile(r"^\.include \$ROOT/spice/(\w+)\.spice$", re.MULTILINE)


def change_lines(text, changes, where):
    """text with each line that is a key of changes replaced by its value;
    each such line must be there exactly once (where names the text)."""
    for old, new in (changes or {}).items():
        lines = text.split("\n")
        if lines.count(old) != 1:
            raise RuntimeError(f"{where}: the line {old!r} is there {lines.count(old)} times, not once")
        text = "\n".join(new if line == old else line for line in lines)
    return text


def write_deck(template, name, workdir, env, changes=None):
    """Copy a deck from benches/, with signoff's header and netlist included
    after its title line and $ROOT resolved; returns the deck's path.

    A block schematic that the deck includes itself is left out where
    signoff's netlist already defines that block: a second definition of a
    subcircuit breaks its parameters in ngspice. Each entry of changes
    replaces a line of the deck, which must be there exactly once.
    """
    with open(os.path.join(ROOT, "benches", template)) as handle:
        title, body = handle.read().split("\n", 1)
    body = change_lines(body, changes, template)
    with open(env["SIGNOFF_NETLIST"]) as handle:
        defined = {match.lower() for match in SUBCKT.findall(handle.read())}

    def include(match):
        if match.group(1).lower() in defined:
            return f"* {match.group(1)} comes from signoff's netlist"
        return match.group(0)

    body = BLOCK_INCLUDE.sub(include, body)
    includes = f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(title + "\n" + includes + body.replace("$ROOT", ROOT))
    return path


def run(template, name, workdir, env, changes=None):
    """Run one deck in workdir; returns the figures it printed, by name, in order.

    An ngspice error, a non-zero exit or a printed figure that is not a number
    raises RuntimeError. changes are as for write_deck.
    """
    path = write_deck(template, name, workdir, env, changes)
    print(f"running {name}", file=sys.stderr, flush=True)
    log_path = os.path.join(workdir, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        lines = log.read().splitlines()
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if errors:
        raise RuntimeError(f"{name}: {errors[0].strip()} (see {log_path})")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RuntimeError(f"{name}: {match.group(1)} is not a number: {match.group(2)}") from None
        figures.setdefault(match.group(1), []).append(value)
    return figures


def report(template, expected, workdir, env, changes=None):
    """Run a deck and print its figures for signoff, each name exactly as many
    times as expected gives; returns the figures. changes are as for write_deck."""
    figures = run(template, template.rsplit(".", 1)[0], workdir, env, changes)
    for name, count in expected.items():
        values = figures.get(name, [])
        if len(values) != count:
            raise RuntimeError(f"{template} printed {len(values)} values of {name}, {count} expected")
        for value in values:
            print(f"{name} = {value:.6g}")
    return figures


def replayed_clocks(template, workdir, env, phases, start, stop, changes):
    """Run a deck with korq_clkgen to stop (s), save its phases, and write the
    sources that play them back and then repeat the period from start (s)
    (korq.replay); returns the include line that puts them in the deck.

    changes are as for write_deck and must set the deck's stop time and
    write the phases with `wrdata clocks.txt v(phase) ...`.
    """
    sys.path.insert(0, os.path.join(ROOT, "model"))
    from korq import replay, waves

    name = template.rsplit(".", 1)[0] + "_clocks"
    run(template, name, workdir, env, changes)
    data = waves.read_wrdata(os.path.join(workdir, "clocks.txt"))
    period = 1.0 / float(env["SIGNOFF_FCLK"])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name}: the capture ends at {data['time'][-1]:.4g} s, not {stop:.4g} s")
    lines = [f"* korq_clkgen's phases from {name}, played back; the period from {start:.6g} s repeats"]
    for phase in phases:
        try:
            points = replay.captured_pwl(data["time"], data[f"v({phase})"], start, period,
                                         float(env["SIGNOFF_VDD"]))
        except (KeyError, waves.WaveError) as error:
            raise RuntimeError(f"{name}: phase {phase}: {error}") from None
        lines.append(replay.source_line(f"v{phase}_played", phase, points, start))
    path = os.path.join(workdir, "clocks.inc")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return f".include {path}"
