# ---------------------------------------------------------------------------------------------------------------
# logic.py                              cell functions, arcs and side states
# ---------------------------------------------------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_PATH = Path(__file__).with_name("library.toml")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
ROLES = {"logic", "tap", "filler"}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KEYS = {"role", "drive", "inputs", "outputs", "supplies", "latch", "ff", "liberty", "nodes"}

# Keys of each kind of storage in library.toml: its clock pin, its data pin and its stored value, in that order
STORAGE = {"latch": ("enable", "data_in", "state"),
           "ff":    ("clocked_on", "next_state", "state")}
KINDS   = {"latch": "latch", "ff": "flip-flop"}


class LogicError(Exception):
    pass


# ---- expressions -----------------------------------------------------------------------------------------------

class Function:
    """A Boolean function in Liberty syntax: ! binds tightest, then &, then ^, then |."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokenize(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"function {text!r}: unexpected {self.tokens[self.position][1]!r}")
        self.names = sorted(self._names(self.tree))

    @staticmethod
    def _tokenize(text):
        tokens = []
        for match in TOKEN.finditer(text):
            name, constant, symbol = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", constant == "1"))
            elif symbol:
                if symbol not in "!&|^()":
                    raise LogicError(f"function {text!r}: unknown symbol {symbol!r}")
                tokens.append(("symbol", symbol))
        if not tokens:
            raise LogicError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _binary(self, symbol, operand):
        left = operand()
        while self._peek() == ("symbol", symbol):
            self.position += 1
            left = (symbol, left, operand())
        return left

    def _or(self):
        return self._binary("|", self._xor)

    def _xor(self):
        return self._binary("^", self._and)

    def _and(self):
        return self._binary("&", self._not)

    def _not(self):
        kind, value = self._peek()
        if (kind, value) == ("symbol", "!"):
            self.position += 1
            return ("!", self._not())
        if (kind, value) == ("symbol", "("):
            self.position += 1
            inner = self._or()
            if self._peek() != ("symbol", ")"):
                raise LogicError(f"function {self.text!r}: missing ')'")
            self.position += 1
            return inner
        if kind in ("name", "constant"):
            self.position += 1
            return (kind, value)
        raise LogicError(f"function {self.text!r}: operand expected")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, state):
        return self._evaluate(self.tree, state)

    def _evaluate(self, node, state):
        kind = node[0]
        if kind == "name":
            if node[1] not in state:
                raise LogicError(f"function {self.text!r}: no value for {node[1]}")
            return bool(state[node[1]])
        if kind == "constant":
            return node[1]
        if kind == "!":
            return not self._evaluate(node[1], state)
        left, right = self._evaluate(node[1], state), self._evaluate(node[2], state)
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    def liberty(self):
        if self.tree[0] == "name":
            return self.tree[1]
        return "(" + self.text + ")"


# ---- cells -----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    input:  str
    output: str
    sense:  str                           # positive_unate, negative_unate or non_unate
    states: tuple                         # side-input states that make the arc sensitive, each a tuple of pairs
    senses: tuple                         # the sense in each of those states
    kind:   str = "combinational"         # Liberty's timing_type


@dataclass(frozen=True)
class Latch:
    enable:  str                          # input that opens the latch while 1
    data_in: str                          # input stored while the latch is open
    state:   str                          # name of the stored value in functions and Liberty

    @property
    def inverse(self):
        return self.state + "_N"

    @property
    def clock(self):
        return self.enable

    @property
    def data(self):
        return self.data_in


@dataclass(frozen=True)
class Flop:
    clocked_on: str                       # input whose rising edge stores the data
    next_state: str                       # input stored at that edge
    state:      str                       # name of the stored value in functions and Liberty

    @property
    def inverse(self):
        return self.state + "_N"

    @property
    def clock(self):
        return self.clocked_on

    @property
    def data(self):
        return self.next_state


@dataclass(frozen=True)
class Cell:
    name:     str
    role:     str = "logic"
    drive:    float = 1.0
    inputs:   tuple = ()
    outputs:  dict = field(default_factory=dict)
    supplies: tuple = SUPPLIES
    latch:    Latch = None
    liberty:  bool = True                 # false for a cell that has a Verilog model only
    flop:     Flop = None
    nodes:    dict = field(default_factory=dict)      # storage node: the stored value or its inverse

    @property
    def storage(self):
        """The latch or the flip-flop of a sequential cell, else None."""
        return self.latch or self.flop

    def function(self, output):
        return Function(self.outputs[output])

    def states(self):
        """Every input state, as dicts in counting order with the first input most significant.

        A sequential cell adds its stored value after the inputs. A latch holds only the value of data_in while it
        is open, and a flip-flop can hold either value in every input state.
        """
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, values))
            if not self.storage:
                yield state
                continue
            for stored in (0, 1):
                if not self.latch or not state[self.latch.enable] or stored == state[self.latch.data_in]:
                    yield {**state, self.storage.state: stored}

    def settled(self, inputs, stored=None, edge=None):
        """The state that the inputs lead to. A closed latch keeps `stored`, and so does a flip-flop unless `edge`
        names its clock, which has just risen."""
        if not self.storage:
            return dict(inputs)
        if self.latch and inputs[self.latch.enable]:
            stored = inputs[self.latch.data_in]
        if self.flop and edge == self.flop.clocked_on:
            if not inputs[self.flop.clocked_on]:
                raise LogicError(f"{self.name}: the clock {edge} has risen but is given as 0")
            stored = inputs[self.flop.next_state]
        if stored is None:
            kind = "latch is closed" if self.latch else "flip-flop has not been clocked"
            raise LogicError(f"{self.name}: the {kind} and its stored value is not known")
        return {**inputs, self.storage.state: stored}

    def level(self, output, state):
        levels = dict(state)
        if self.storage:
            levels[self.storage.inverse] = 1 - levels[self.storage.state]
        return int(self.function(output)(levels))

    def when(self, state):
        """Liberty's condition for a state: the inputs, and for a sequential cell also the outputs that show its
        value."""
        pins = {pin: state[pin] for pin in self.inputs}
        if self.storage:
            pins.update((output, self.level(output, state)) for output in self.outputs)
        return "&".join(pin if value else "!" + pin for pin, value in pins.items())

    def arcs(self):
        if self.latch:
            return self._latch_arcs()
        if self.flop:
            return self._flop_arcs()
        arcs = []
        for output in self.outputs:
            function = self.function(output)
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                states, senses = [], []
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    low, high = function({**side, pin: 0}), function({**side, pin: 1})
                    if low != high:
                        states.append(tuple(sorted(side.items())))
                        senses.append("positive_unate" if high else "negative_unate")
                if not states:
                    continue
                sense = senses[0] if len(set(senses)) == 1 else "non_unate"
                arcs.append(Arc(pin, output, sense, tuple(states), tuple(senses)))
        return arcs

    def _latch_arcs(self):
        """Data arcs while the latch is open, and the opening edge of its enable with the other value stored."""
        latch, arcs = self.latch, []
        for output in self.outputs:
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                states, senses = [], []
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    if pin == latch.enable:
                        before = self.level(output, self.settled({**side, pin: 0}, 1 - side[latch.data_in]))
                    elif side[latch.enable]:
                        before = self.level(output, self.settled({**side, pin: 0}))
                    else:
                        continue
                    after = self.level(output, self.settled({**side, pin: 1}))
                    if before != after:
                        states.append(tuple(sorted(side.items())))
                        senses.append("positive_unate" if after else "negative_unate")
                if not states:
                    continue
                sense = senses[0] if len(set(senses)) == 1 else "non_unate"
                kind = "rising_edge" if pin == latch.enable else "combinational"
                arcs.append(Arc(pin, output, sense, tuple(states), tuple(senses), kind))
        return arcs

    def _flop_arcs(self):
        """The rising edge of the clock, each time with the other value stored; no other input reaches an output."""
        flop, arcs = self.flop, []
        others = [name for name in self.inputs if name != flop.clocked_on]
        for output in self.outputs:
            states, senses = [], []
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                before = self.level(output, self.settled({**side, flop.clocked_on: 0}, 1 - side[flop.next_state]))
                after = self.level(output, self.settled({**side, flop.clocked_on: 1}, edge=flop.clocked_on))
                if before != after:
                    states.append(tuple(sorted(side.items())))
                    senses.append("positive_unate" if after else "negative_unate")
            if not states:
                continue
            sense = senses[0] if len(set(senses)) == 1 else "non_unate"
            arcs.append(Arc(flop.clocked_on, output, sense, tuple(states), tuple(senses), "rising_edge"))
        return arcs


def read_storage(path, name, key, entry, inputs):
    """The latch or flip-flop of one cell from its `latch` or `ff` table."""
    clock, data, state = STORAGE[key]
    if not isinstance(entry, dict):
        raise LogicError(f"{path}: cell {name}: {key} must be a table of {sorted(STORAGE[key])}")
    unknown = set(entry) - set(STORAGE[key])
    if unknown:
        raise LogicError(f"{path}: cell {name}: {key} has unknown keys {sorted(unknown)}")
    missing = set(STORAGE[key]) - set(entry)
    if missing:
        raise LogicError(f"{path}: cell {name}: {key} has no {', '.join(sorted(missing))}")
    for pin in (clock, data):
        if entry[pin] not in inputs:
            raise LogicError(f"{path}: cell {name}: {key} {pin} {entry[pin]!r} is not an input")
    if entry[clock] == entry[data]:
        raise LogicError(f"{path}: cell {name}: {key} {clock} and {data} are both {entry[clock]}")
    if not isinstance(entry[state], str) or not NAME.match(entry[state]):
        raise LogicError(f"{path}: cell {name}: {key} state {entry[state]!r} is not a name")
    return (Latch if key == "latch" else Flop)(entry[clock], entry[data], entry[state])


def read_nodes(path, name, entry, storage):
    """Storage nodes of a sequential cell, each holding its stored value or the inverse."""
    if not isinstance(entry, dict):
        raise LogicError(f"{path}: cell {name}: nodes must be a table of node names")
    if not entry:
        return {}
    if not storage:
        raise LogicError(f"{path}: cell {name} has storage nodes but no latch or flip-flop")
    stored = next(iter(storage.values()))
    for node, value in entry.items():
        if not NAME.match(node):
            raise LogicError(f"{path}: cell {name}: storage node {node!r} is not a name")
        if value not in (stored.state, stored.inverse):
            raise LogicError(f"{path}: cell {name}: storage node {node} holds {value!r}, neither {stored.state} "
                             f"nor {stored.inverse}")
    return dict(entry)


def load(path=DEFAULT_PATH):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"{path}: {error}") from error

    cells = {}
    for name, entry in data.get("cell", {}).items():
        unknown = set(entry) - KEYS
        if unknown:
            raise LogicError(f"{path}: cell {name}: unknown keys {sorted(unknown)}")
        role = entry.get("role", "logic")
        if role not in ROLES:
            raise LogicError(f"{path}: cell {name}: unknown role {role!r}")
        kinds = [key for key in STORAGE if key in entry]
        if kinds and role != "logic":
            raise LogicError(f"{path}: cell {name} is a {role} and has a {KINDS[kinds[0]]}")
        if len(kinds) > 1:
            raise LogicError(f"{path}: cell {name} has both a latch and a flip-flop")
        inputs = tuple(entry.get("inputs", ()))
        storage = {key: read_storage(path, name, key, entry[key], inputs) for key in kinds}
        if not isinstance(entry.get("liberty", True), bool):
            raise LogicError(f"{path}: cell {name}: liberty must be true or false")
        cell = Cell(name, role, float(entry.get("drive", 1)), inputs, dict(entry.get("outputs", {})),
                    tuple(entry.get("supplies", SUPPLIES)), storage.get("latch"), entry.get("liberty", True),
                    storage.get("ff"), read_nodes(path, name, entry.get("nodes", {}), storage))
        stored = cell.storage
        if stored and {stored.state, stored.inverse} & set(inputs + tuple(cell.outputs)):
            raise LogicError(f"{path}: cell {name}: {kinds[0]} state {stored.state} is also the name of a pin")
        if role == "logic" and not cell.outputs:
            raise LogicError(f"{path}: cell {name} has logic but no output")
        if role != "logic" and (cell.inputs or cell.outputs):
            raise LogicError(f"{path}: cell {name} is a {role} and has signal pins")
        unknown = set(cell.supplies) - set(SUPPLIES)
        if unknown:
            raise LogicError(f"{path}: cell {name}: unknown supplies {sorted(unknown)}")
        if cell.drive <= 0:
            raise LogicError(f"{path}: cell {name}: drive must be positive")
        known = set(cell.inputs) | ({stored.state, stored.inverse} if stored else set())
        for output in cell.outputs:
            used = set(cell.function(output).names)
            if used - known:
                raise LogicError(f"{path}: cell {name}: {output} uses unknown inputs {sorted(used - known)}")
        cells[name] = cell
    if not cells:
        raise LogicError(f"{path}: no cells")
    return cells
