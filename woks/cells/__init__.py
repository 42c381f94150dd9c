# ---------------------------------------------------------------------------------------------------------------
# __init__.py                           cell generators by name
# ---------------------------------------------------------------------------------------------------------------

from .dice import dffdice, dlxdice, latch_ref
from .majority import majority
from .placed import placed_cell
from .tap import fill, tap
from .tutorial import inverter

GENERATORS = {
    "INV_1": lambda rules, template: placed_cell("INV_1", rules, template),
    "MAJ3_1": majority,
    "DLXDICE_1": dlxdice,
    "DFFDICE_1": dffdice,
    "TAP":   tap,
    "FILL1": lambda rules, template: fill(rules, template, 1),
    "FILL4": lambda rules, template: fill(rules, template, 4),

    # a block with its own taps
    "LATCH_REF": latch_ref,

    # no row frame, site or LEF
    "INV_TUTORIAL": inverter,
}


def build(name, rules, template):
    return GENERATORS[name](rules, template)
