# WOKS

WOKS is a Python package that draws SKY130 thick-oxide device primitives (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`,
substrate and well taps, via stacks) and builds from them a library of soft-error-hardened 3.3 V standard cells on a
4.07 um row. The row, its site `woks3v3` and the rule table behind every dimension are described in
`doc/template.rst`. The cells drawn so far are INV_1, the majority voter MAJ3_1, the DICE latch DLXDICE_1, the DICE
flip-flop DFFDICE_1 (`doc/dffdice.rst`), TAP, FILL1 and FILL4, and they are placed and routed in the third stage of
the block `counter4_tmr` (`block/`), a triple-redundant ripple counter whose voted bits are held in snapshot
latches. LATCH_REF, a plain latch with the write
path of DLXDICE_1, is drawn as a block for the upset study (`doc/dlxdice.rst`). The study finds the critical charge
of LATCH_REF, strikes every inner net of DLXDICE_1 with two and three times it, and every inner net of DFFDICE_1
with twice it in both clock phases (`doc/seu.rst`). The remaining
cells follow, and every cell, study and fault not built yet is listed in `signoff/pending`.

The primitives also draw the thin-oxide `nfet_01v8` and `pfet_01v8`. With them the 1.8 V inverter of the Magic
tutorial is regenerated as `INV_TUTORIAL`, the first regression of the primitives against Magic and netgen
(`doc/tutorial_inverter.rst`). Every row of the rule table is drawn at its value and one grid step under it, and run
through Magic's full rules (`make rules`, reported in `doc/rule_study.rst`).

## 1 Use

On a fresh machine two commands are needed.

    make         # build every cell's GDS, LEF, Liberty at tt and ss, and Verilog model into build/
    make test    # unit tests, own layout checks, rule study, sizing study, both signoff runs, second
                 # calculations and the constraint sweep, then the pending list

The first `make` creates `.venv` and installs the package into it, and `make test` adds the test and lclayout
extras. `.ci/run` installs any missing tools, then calls the same targets, and is what CI runs. After a change to a
cell or to the rule table, `make views` copies the rebuilt LEF, Liberty, Verilog, lclayout placements, rule study
and sizing study over the committed ones, which sign-off compares with fresh builds.

The Liberty files are characterised by the project's own ngspice runs (`python -m woks.characterize`) on the
netlists that `signoff extract` writes, and each Verilog model takes its `specify` delays and its `$setup`, `$hold`
and `$width` checks from the tt Liberty (`python -m woks.verilog`). The setup, hold and pulse widths of DLXDICE_1
and DFFDICE_1 are found by bisection in ngspice sessions that stay open between transients, and `python -m
woks.characterize.sweep` compares one setup and one hold entry of each with a sweep of D across the closing edge.
The method and the figures of INV_1 are in `doc/characterisation.rst`, and the pull-up to pull-down width ratio of
the row in `doc/sizing.rst`.

`python -m woks.drc GDS CELL ...` runs Magic's full rules on cells of one GDS and prints each finding in the fix
order of the tutorial (missing layer, enclosure, spacing, width). `python -m woks.checks.separation GDS --cell CELL
--dice X1,X2,X3,X4` measures the least distance between the drain diffusions of any two storage nodes of a DICE,
which sign-off judges as the row `dice_separation` over the DICE of DLXDICE_1 and both of DFFDICE_1
(`--dice CELL:N1,N2,N3,N4` with a GDS path holding `{cell}`, and `--clock CELL:NODE=NET` for the nets that write a
node). `python3 -m woks.capture` clocks the extracted DFFDICE_1 with three clock slews and counts wrong captures
(row `capture`). `python3 -m woks.constraint_slews` reads the committed Liberty's setup, hold and least pulse
widths as a timer does, at slews up to the pins' `max_transition` and between the tables' entries, and tries each
on the extracted DLXDICE_1 and DFFDICE_1 (row `constraint_slews`).

`python3 -m woks.seu` is the single-node upset bench that sign-off runs on the extracted LATCH_REF, DLXDICE_1 and
DFFDICE_1 at tt and ss, for the rows `qcrit`, `strike`, `dice_hold` and `storage_strikes` and the project's own rows
`dff_hold` and `dff_storage_strikes`, which strike the flip-flop in both clock phases. `make seu-study` runs the
same bench with its margin study and measures the cost of hardening (`python3 -m woks.hardening`), neither of which
gates anything.

## 2 Tools

The build needs Python 3.11 with gdstk, klayout and numpy, and the SKY130A process kit under `$PDK_ROOT`. The checks
need Magic, Netgen, KLayout, ngspice, Icarus Verilog, OpenROAD and OpenSTA (`sta`, which the tests use to read
the Liberty as a timer does), and the sign-off command `signoff`, whose `signoff extract` also writes the netlists
that `make` characterises.

`signoff` is the project's sign-off. It is installed on the machine and configured by `signoff/woks.toml` for the
library and `signoff/tutorial_inverter.toml` for the tutorial inverter, each including its locked limits
(`signoff/NAME.limits.toml`). Only a run whose last line reads `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has every failing item on the pending list, and is not signed off.

The placer lclayout places and routes the combinational cells (`pip install ".[lclayout]"`). Its results are
committed in `cells/placements/`, so `make` needs no lclayout, while `make test` runs it again and sign-off compares
the two.

MAJ3_1 falls back to the primitives (`woks/cells/majority.py`). lclayout puts the gate of column i at i + 1 unit
cells, so with the li1 tracks on site centres only a cell of one column (INV_1) has its gates on the routing grid.
With a unit cell of two sites and the grid moved to the site edges, lclayout 0.0.18 placed the mirror stage in six
columns but routed its inner node N2 into VGND and could not meet the minimum areas, and its own LVS failed
(`lclayout --cell MAJ3_1` with that technology file, run while MAJ3_1 was drawn).

The block flow (`make block`) runs plain OpenROAD on `block/flow.tcl` with the kit's hd technology LEF, places TAP
at both ends of every row and every 62 sites along it, places and routes the block, and streams
`build/block/6_final.gds` with KLayout from the cells' own GDS. Sign-off's routed check runs both DRC decks and LVS
on it, and `python -m woks.arrangements` checks on the routed DEF that every row starts and ends with TAP and that
no segment between two taps is longer than 57 sites.

## 3 Repository

The table lists where things are.

| Path              | Contents                                                           |
|-------------------|--------------------------------------------------------------------|
| `woks/`           | rule table, primitives, template, LEF writer, Magic and deck runners, rule study, own checks (`woks/checks/`) |
| `woks/cells/`     | cell generators, lclayout runner and completion step               |
| `cells/`          | lclayout netlists and placements                                   |
| `cdl/`            | schematics, written by hand                                        |
| `lef/`            | committed LEF, rebuilt and compared by sign-off                    |
| `lib/`            | committed Liberty at tt and ss, rebuilt and compared by sign-off   |
| `verilog/`        | functional models with `specify` delays, generated from the tt Liberty |
| `block/`          | block netlist, behavioural model and testbench, OpenROAD flow and KLayout stream-out |
| `benches/`        | SPICE benches (supply current, tutorial inverter, width ratio sweep) |
| `signoff/`        | sign-off configuration, locked limits, pending list                |
| `doc/`            | row template, rule study, tutorial inverter, sizing study, characterisation, DICE latch and flip-flop, design review table |
| `tests/`          | unit tests, own test inputs in `cases/`, files taken from elsewhere in `fixtures/`, planted faults in `faults/` |
