"""The model bench's own ngspice runs, in $SIGNOFF_DIR, on the netlist that signoff supplies."""

import os
import re
import resource
import subprocess
from pathlib import Path

from .params import ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|doAnalyses:|"
                     r"run simulation\(s\) aborted|no such vector|cannot open", re.IGNORECASE)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set: the model bench runs under signoff")
    return Path(value)


def expand(text, root):
    """Fill $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT in a deck's lines."""
    names = {
        "SIGNOFF_HEADER": str(environment_path("SIGNOFF_HEADER")),
        "SIGNOFF_NETLIST": str(environment_path("SIGNOFF_NETLIST")),
        "ROOT": str(root),
    }
    return re.sub(r"\$([A-Z_]+)", lambda m: names.get(m.group(1), m.group(0)), text)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, root, run_dir):
    """Run benches/model/NAME.spice once; return the figures it echoed as name = number."""
    template = Path(root) / "benches" / "model" / f"{name}.spice"
    if not template.is_file():
        raise ModelError(f"no deck {template}")
    title, _, body = template.read_text().partition("\n")
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(title + "\n" + expand(body, Path(root).resolve()))

    log = Path(run_dir) / f"{name}.log"
    before = child_cpu_seconds()
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    with open(Path(run_dir) / "cpu_seconds.txt", "a") as out:
        out.write(f"{name} {child_cpu_seconds() - before:.1f}\n")
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if status != 0 or bad:
        shown = "; ".join(bad[:3]) or f"exit status {status}"
        raise ModelError(f"ngspice failed on {deck}: {shown} (see {log})")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures
