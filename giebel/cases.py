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

# LOGIC VIEWS
# A deck names its view of sar_ctrl by these lines, and a case may take the other view in their place.
VIEWS = {
    "gates": (".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              ".include $ROOT/build/logic/sar_ctrl.spice"),
    "cosim": (".include $ROOT/circuits/sar_ctrl_cosim.spice",),
}
BUILT_BY = {"build/logic": "make logic", "build/cosim": "make cosim"}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's cell netlists can't be found")
    return root


def included(path):
    if not path.is_file():
        target = next((target for folder, target in BUILT_BY.items() if path.is_relative_to(ROOT / folder)), None)
        raise MeasurementError(f"{path}: no such file" + (f"; run {target} first" if target else ""))
    return path


def expand(path):
    """Deck text with every $ROOT include inlined, as signoff does for decks, and $PDK_ROOT written out."""
    return expand_text(included(Path(path)).read_text())


def expand_text(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(expand(ROOT / words[1][len("$ROOT/"):]))
        elif "$PDK_ROOT" in line:
            lines.append(line.replace("$PDK_ROOT", kit_root()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def with_view(text, view):
    """Deck text with its own view of the logic replaced by view. The deck must name exactly one view."""
    if view not in VIEWS:
        raise MeasurementError(f"no logic view {view}")
    lines = text.splitlines()
    held = [name for name, marks in VIEWS.items() if all(lines.count(mark) == 1 for mark in marks)]
    stray = [name for name, marks in VIEWS.items() if name not in held and any(mark in lines for mark in marks)]
    if len(held) != 1 or stray:
        raise MeasurementError(f"the deck names the logic views {held + stray}, exactly one expected")
    marks = VIEWS[held[0]]
    first = min(lines.index(mark) for mark in marks)
    kept = [line for line in lines if line not in marks]
    kept[first:first] = VIEWS[view]
    return "\n".join(kept) + "\n"


def case_deck(template, name, parameters, header, netlist, view=None):
    """The template with its case parameters set, its table renamed and, if asked, another view of the logic.

    Every parameter must stand in the template as '.param NAME = value'.
    """
    text = included(Path(template)).read_text()
    body = expand_text(text if view is None else with_view(text, view))
    for parameter, value in parameters.items():
        body, count = re.subn(rf"(?m)^\.param {parameter} = .*$", f".param {parameter} = {value}", body)
        if count != 1:
            raise MeasurementError(f"{template}: parameter {parameter} stands {count} times")
    body, count = re.subn(r"(?m)^wrdata \S+", f"wrdata {name}.txt", body)
    if count != 1:
        raise MeasurementError(f"{template}: {count} wrdata lines, one expected")
    title, rest = body.split("\n", 1)
    return f"{title} ({name})\n.include {header}\n.include {netlist}\n{rest}\n"


def run_ngspice(directory, name, deck):
    """Run deck as NAME.sp in directory with its output in NAME.log; the log's text. An exit or error line fails."""
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log = directory / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or ERROR.search(text):
        raise MeasurementError(f"ngspice failed in {name}; see {log}")
    return text


def simulate(directory, name, deck):
    run_ngspice(directory, name, deck)
    table = directory / f"{name}.txt"
    if not table.is_file():
        raise MeasurementError(f"case {name} wrote no table")
    return table


def run_cases(template, cases, workers=2, views=None):
    """Tables of every case, by name, simulated in $SIGNOFF_DIR. views may give a case another view of the logic."""
    directory = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    views = views or {}
    if unknown := sorted(set(views) - set(cases)):
        raise MeasurementError(f"views given for no case: {', '.join(unknown)}")
    decks = {name: case_deck(template, name, parameters, header, netlist, views.get(name))
             for name, parameters in cases.items()}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        tables = pool.map(lambda item: simulate(directory, *item), decks.items())
        return dict(zip(decks, tables))
