# ---------------------------------------------------------------------------------------------------------------
# build.py                              writes cell GDS and LEF views
# ---------------------------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import rules as rule_table
from . import template as row_template
from .cells import GENERATORS, build
from .layout import write_gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.build")
    parser.add_argument("view", choices=("gds", "lef"))
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    rules = rule_table.load()
    template = row_template.load(rules=rules)
    names = args.cells or list(GENERATORS)
    out = Path(args.out)

    if args.view == "gds":
        (out / "gds").mkdir(parents=True, exist_ok=True)
        for name in names:
            write_gds(build(name, rules, template), name, out / "gds" / f"{name}.gds")
    else:
        from .lef import write_cell_lef, write_site_lef

        (out / "lef").mkdir(parents=True, exist_ok=True)
        write_site_lef(template, out / "lef" / f"{template.site}.lef")
        for name in names:
            write_cell_lef(name, build(name, rules, template), template, out / "lef" / f"{name}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
