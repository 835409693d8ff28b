import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

import measure_rules
from measure_rules import RuleError

LVS_LAYERS = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/layers_definitions.lvs")
PCELL_FOLDER = Path("ihp-sg13g2/libs.tech/klayout/python")


def kit_path(relative):
    return Path(os.environ.get("PDK_ROOT", "")) / relative


def rule_table(folder, needed):
    """The numeric rules named in needed, from the kit's rule table."""
    path = folder / "sg13g2_tech_default.json"
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"{path}: no rule table ({error})") from None
    missing = [key for key in needed if key not in table]
    if missing:
        raise RuleError(f"{path}: rules missing: {', '.join(missing)}")
    return {key: float(table[key]) for key in needed}


def text_layers(needed):
    """The label layer of each metal, as the kit's LVS deck reads it."""
    path = kit_path(LVS_LAYERS)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: {error}") from None
    found = {match[1]: (int(match[2]), int(match[3]))
             for match in re.finditer(r"(?m)^\s*(\w+)_text\s*=\s*labels\((\d+),\s*(\d+)\)", text)}
    missing = [name for name in needed if name not in found]
    if missing:
        raise RuleError(f"{path}: label layers missing: {', '.join(missing)}")
    return found


def load_devices():
    """Register the kit's device PCells (library SG13_dev) with klayout.db."""
    folder = kit_path(PCELL_FOLDER)
    if not folder.is_dir():
        raise RuleError(f"{folder}: no such folder")
    sys.path[:0] = [str(folder), str(folder / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuleError("the kit's device library SG13_dev did not load")


def rules_and_layers(needed, drawn):
    """The kit's rule values named in needed, and its layer numbers, checked for every layer in drawn."""
    folder = measure_rules.deck_folder()
    rule = rule_table(folder, needed)
    layers = measure_rules.layer_numbers(folder / "layers_def.drc")
    missing = [name for name in drawn if name + "_drw" not in layers]
    if missing:
        raise RuleError(f"layers missing: {', '.join(missing)}")
    return rule, layers
