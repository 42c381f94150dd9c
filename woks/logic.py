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
KEYS = {"role", "drive", "inputs", "outputs", "supplies", "latch", "liberty"}
LATCH_KEYS = {"enable", "data_in", "state"}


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

    def function(self, output):
        return Function(self.outputs[output])

    def states(self):
        """Every input state, as dicts in counting order with the first input most significant.

        A latch adds its stored value after the inputs, and only the value of data_in while it is open.
        """
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, values))
            if not self.latch:
                yield state
                continue
            for stored in (0, 1):
                if not state[self.latch.enable] or stored == state[self.latch.data_in]:
                    yield {**state, self.latch.state: stored}

    def settled(self, inputs, stored=None):
        """The state that the inputs lead to; a closed latch keeps `stored`."""
        if not self.latch:
            return dict(inputs)
        if inputs[self.latch.enable]:
            stored = inputs[self.latch.data_in]
        if stored is None:
            raise LogicError(f"{self.name}: the latch is closed and its stored value is not known")
        return {**inputs, self.latch.state: stored}

    def level(self, output, state):
        levels = dict(state)
        if self.latch:
            levels[self.latch.inverse] = 1 - levels[self.latch.state]
        return int(self.function(output)(levels))

    def when(self, state):
        """Liberty's condition for a state: the inputs, and for a latch also the outputs that show its value."""
        pins = {pin: state[pin] for pin in self.inputs}
        if self.latch:
            pins.update((output, self.level(output, state)) for output in self.outputs)
        return "&".join(pin if value else "!" + pin for pin, value in pins.items())

    def arcs(self):
        if self.latch:
            return self._latch_arcs()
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


def read_latch(path, name, entry, inputs):
    if not isinstance(entry, dict):
        raise LogicError(f"{path}: cell {name}: latch must be a table of {sorted(LATCH_KEYS)}")
    unknown = set(entry) - LATCH_KEYS
    if unknown:
        raise LogicError(f"{path}: cell {name}: latch has unknown keys {sorted(unknown)}")
    missing = LATCH_KEYS - set(entry)
    if missing:
        raise LogicError(f"{path}: cell {name}: latch has no {', '.join(sorted(missing))}")
    latch = Latch(entry["enable"], entry["data_in"], entry["state"])
    for key in ("enable", "data_in"):
        if getattr(latch, key) not in inputs:
            raise LogicError(f"{path}: cell {name}: latch {key} {getattr(latch, key)!r} is not an input")
    if latch.enable == latch.data_in:
        raise LogicError(f"{path}: cell {name}: latch enable and data_in are both {latch.enable}")
    if not isinstance(latch.state, str) or not NAME.match(latch.state):
        raise LogicError(f"{path}: cell {name}: latch state {latch.state!r} is not a name")
    return latch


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
        if "latch" in entry and role != "logic":
            raise LogicError(f"{path}: cell {name} is a {role} and has a latch")
        inputs = tuple(entry.get("inputs", ()))
        latch = read_latch(path, name, entry["latch"], inputs) if "latch" in entry else None
        if not isinstance(entry.get("liberty", True), bool):
            raise LogicError(f"{path}: cell {name}: liberty must be true or false")
        cell = Cell(name, role, float(entry.get("drive", 1)), inputs, dict(entry.get("outputs", {})),
                    tuple(entry.get("supplies", SUPPLIES)), latch, entry.get("liberty", True))
        if latch and {latch.state, latch.inverse} & set(inputs + tuple(cell.outputs)):
            raise LogicError(f"{path}: cell {name}: latch state {latch.state} is also the name of a pin")
        if role == "logic" and not cell.outputs:
            raise LogicError(f"{path}: cell {name} has logic but no output")
        if role != "logic" and (cell.inputs or cell.outputs):
            raise LogicError(f"{path}: cell {name} is a {role} and has signal pins")
        unknown = set(cell.supplies) - set(SUPPLIES)
        if unknown:
            raise LogicError(f"{path}: cell {name}: unknown supplies {sorted(unknown)}")
        if cell.drive <= 0:
            raise LogicError(f"{path}: cell {name}: drive must be positive")
        known = set(cell.inputs) | ({latch.state, latch.inverse} if latch else set())
        for output in cell.outputs:
            used = set(cell.function(output).names)
            if used - known:
                raise LogicError(f"{path}: cell {name}: {output} uses unknown inputs {sorted(used - known)}")
        cells[name] = cell
    if not cells:
        raise LogicError(f"{path}: no cells")
    return cells
