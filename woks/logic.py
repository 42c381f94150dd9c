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
ROLES = {"logic", "tap", "filler"}
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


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
        return "(" + self.text + ")"


# ---- cells -----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    input:  str
    output: str
    sense:  str                           # positive_unate, negative_unate or non_unate
    states: tuple                         # side-input states that make the arc sensitive, each a tuple of pairs
    senses: tuple                         # the sense in each of those states


@dataclass(frozen=True)
class Cell:
    name:     str
    role:     str = "logic"
    drive:    float = 1.0
    inputs:   tuple = ()
    outputs:  dict = field(default_factory=dict)
    supplies: tuple = SUPPLIES

    def function(self, output):
        return Function(self.outputs[output])

    def states(self):
        """Every input state, as dicts in counting order with the first input most significant."""
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def arcs(self):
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


def load(path=DEFAULT_PATH):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"{path}: {error}") from error

    cells = {}
    for name, entry in data.get("cell", {}).items():
        unknown = set(entry) - {"role", "drive", "inputs", "outputs", "supplies"}
        if unknown:
            raise LogicError(f"{path}: cell {name}: unknown keys {sorted(unknown)}")
        role = entry.get("role", "logic")
        if role not in ROLES:
            raise LogicError(f"{path}: cell {name}: unknown role {role!r}")
        cell = Cell(name, role, float(entry.get("drive", 1)), tuple(entry.get("inputs", ())),
                    dict(entry.get("outputs", {})), tuple(entry.get("supplies", SUPPLIES)))
        if role == "logic" and not cell.outputs:
            raise LogicError(f"{path}: cell {name} has logic but no output")
        if role != "logic" and (cell.inputs or cell.outputs):
            raise LogicError(f"{path}: cell {name} is a {role} and has signal pins")
        unknown = set(cell.supplies) - set(SUPPLIES)
        if unknown:
            raise LogicError(f"{path}: cell {name}: unknown supplies {sorted(unknown)}")
        if cell.drive <= 0:
            raise LogicError(f"{path}: cell {name}: drive must be positive")
        for output in cell.outputs:
            used = set(cell.function(output).names)
            if used - set(cell.inputs):
                raise LogicError(f"{path}: cell {name}: {output} uses unknown inputs {sorted(used - set(cell.inputs))}")
        cells[name] = cell
    if not cells:
        raise LogicError(f"{path}: no cells")
    return cells
