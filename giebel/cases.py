"""Benches of several simulations, one deck a case.

ngspice takes one d_cosim instance a circuit, so a bench that needs the
whole macro in several states runs one simulation for each.
"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from giebel.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|Fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


def expand(path):
    """Deck text with every $ROOT include inlined, as signoff does for decks."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(expand(ROOT / words[1][len("$ROOT/"):]))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def case_deck(template, name, parameters, header, netlist):
    """The template with its case parameters set and its table renamed.

    Every parameter must stand in the template as '.param NAME = value'.
    """
    body = expand(template)
    for parameter, value in parameters.items():
        body, count = re.subn(rf"(?m)^\.param {parameter} = .*$", f".param {parameter} = {value}", body)
        if count != 1:
            raise MeasurementError(f"{template}: parameter {parameter} stands {count} times")
    body, count = re.subn(r"(?m)^wrdata \S+", f"wrdata {name}.txt", body)
    if count != 1:
        raise MeasurementError(f"{template}: {count} wrdata lines, one expected")
    title, rest = body.split("\n", 1)
    return f"{title} ({name})\n.include {header}\n.include {netlist}\n{rest}\n"


def simulate(directory, name, deck):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log = directory / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0 or ERROR.search(log.read_text()):
        raise MeasurementError(f"ngspice failed in case {name}; see {log}")
    table = directory / f"{name}.txt"
    if not table.is_file():
        raise MeasurementError(f"case {name} wrote no table")
    return table


def run_cases(template, cases, workers=2):
    """Tables of every case, by name, simulated in $SIGNOFF_DIR."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    decks = {name: case_deck(template, name, parameters, header, netlist) for name, parameters in cases.items()}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        tables = pool.map(lambda item: simulate(directory, *item), decks.items())
        return dict(zip(decks, tables))
