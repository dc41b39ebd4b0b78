"""Icarus Verilog runs for the command benches."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
WHOLE = re.compile(r"^[0-9]+$")

# a run that never finishes is a failed run
TIMEOUT_S = 600


def _call(command, workdir, log_path, what):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise RuntimeError(f"{what}: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{what}: {command[0]} ran past {TIMEOUT_S} s, see {log_path}") from None
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise RuntimeError(f"{what}: {command[0]} exited {result.returncode}, see {log_path}")
    return text


def compile_sources(sources, output, workdir, top=None, iverilog="iverilog"):
    """Compile SystemVerilog sources with iverilog -g2012 into output (a .vvp
    file); returns its path. A missing source or compiler raises RuntimeError."""
    for source in sources:
        if not os.path.isfile(source):
            raise RuntimeError(f"no such source: {source}")
    output = os.path.abspath(output)
    if os.path.exists(output):
        os.remove(output)
    command = [iverilog, "-g2012", "-o", output]
    if top:
        command += ["-s", top]
    name = os.path.splitext(os.path.basename(output))[0]
    _call(command + list(sources), workdir, os.path.join(workdir, name + ".compile.log"), name)
    if not os.path.isfile(output):
        raise RuntimeError(f"{name}: iverilog wrote no {output}")
    return output


def run(vvp_path, workdir, name):
    """Run a compiled bench with vvp in workdir; returns what it printed, also
    kept in workdir/NAME.log. A non-zero exit, or an ERROR or FATAL line (vvp
    exits 0 after $error), raises RuntimeError."""
    log_path = os.path.join(workdir, name + ".log")
    text = _call(["vvp", "-n", os.path.abspath(vvp_path)], workdir, log_path, name)
    for line in text.splitlines():
        if line.startswith(("ERROR", "FATAL")):
            raise RuntimeError(f"{name}: {line.strip()} (see {log_path})")
    return text


def counts(text, names):
    """The whole numbers a bench printed as 'name = N', one line for each of
    names; a missing, repeated or garbled line raises RuntimeError."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise RuntimeError(f"{name} printed twice")
        if not WHOLE.match(value):
            raise RuntimeError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"no {', '.join(missing)} line in the bench's output")
    return found


def bench(title, sources, top, figure, workdir):
    """Compile and run one self-checking bench of ROOT's sources, and print its
    figure and its count of checks; a bench that checked nothing fails."""
    paths = [os.path.join(ROOT, source) for source in sources]
    vvp_path = compile_sources(paths, os.path.join(workdir, title + ".vvp"), workdir, top=top)
    figures = counts(run(vvp_path, workdir, title), [figure, "checks"])
    if figures["checks"] == 0:
        raise RuntimeError(f"{title}: the bench made no checks")
    print(f"{figure} = {figures[figure]}")
    print(f"checks = {figures['checks']}")
    return figures


def main(title, sources, top, figure):
    """A command bench's entry point: works in $SIGNOFF_DIR (or here), exits 1
    when the bench can't run or its output can't be read."""
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    try:
        bench(title, sources, top, figure, workdir)
    except (RuntimeError, OSError) as error:
        print(f"{title}: {error}", file=sys.stderr)
        sys.exit(1)
