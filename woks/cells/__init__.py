# ---------------------------------------------------------------------------------------------------------------
# __init__.py                           cell generators by name
# ---------------------------------------------------------------------------------------------------------------

from .inverter import inv_1
from .tap import fill, tap

GENERATORS = {
    "INV_1": inv_1,
    "TAP":   tap,
    "FILL1": lambda rules, template: fill(rules, template, 1),
    "FILL4": lambda rules, template: fill(rules, template, 4),
}


def build(name, rules, template):
    return GENERATORS[name](rules, template)
