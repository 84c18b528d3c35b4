"""SG13G2 rule values"""

import functools
import json
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@functools.lru_cache(maxsize=None)
def rule_table(kit="ihp-sg13g2"):
    """The kit's DRC rule values by name, from the default table that its deck lets win over the tech file."""
    return json.loads((PDK_ROOT / kit / RULE_VALUES).read_text())["drc_rules"]


def rule(name):
    """One value of the kit's rule table (um, or the rule's own unit)."""
    table = rule_table()
    if name not in table:
        raise KeyError(f"the kit's rule table has no {name}")
    return float(table[name])
