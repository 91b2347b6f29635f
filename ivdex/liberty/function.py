import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()":
            raise FunctionError(f"cannot read {text!r} at {symbol!r}")
        tokens.append(name or constant or symbol)
        position = match.end()
    return tokens


class _Parser:
    """Liberty function grammar with ! & | ^ and parentheses: | binds loosest, then ^, then &."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def parse(self):
        if not self.tokens:
            raise FunctionError("empty function")
        tree = self._or()
        if self.position != len(self.tokens):
            raise FunctionError(f"cannot read {self.text!r} past {self.tokens[self.position]!r}")
        return tree

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise FunctionError(f"{self.text!r} ends too soon")
        self.position += 1
        return token

    def _binary(self, symbol, below):
        tree = below()
        while self._peek() == symbol:
            self._take()
            tree = (symbol, tree, below())
        return tree

    def _or(self):
        return self._binary("|", self._xor)

    def _xor(self):
        return self._binary("^", self._and)

    def _and(self):
        return self._binary("&", self._not)

    def _not(self):
        token = self._take()
        if token == "!":
            return ("!", self._not())
        if token == "(":
            tree = self._or()
            if self._take() != ")":
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return tree
        if token in "&|^)":
            raise FunctionError(f"cannot read {self.text!r} at {token!r}")
        return token


def parse(text):
    return _Parser(text).parse()


def inputs(tree):
    if isinstance(tree, str):
        return set() if tree in ("0", "1") else {tree}
    return set().union(*(inputs(branch) for branch in tree[1:]))


def evaluate(tree, values):
    if isinstance(tree, str):
        if tree in ("0", "1"):
            return tree == "1"
        if tree not in values:
            raise FunctionError(f"no value for input {tree}")
        return bool(values[tree])
    operator, *branches = tree
    results = [evaluate(branch, values) for branch in branches]
    if operator == "!":
        return not results[0]
    if operator == "&":
        return results[0] and results[1]
    if operator == "|":
        return results[0] or results[1]
    return results[0] != results[1]


def states(names):
    """Every assignment of the named inputs, in a fixed order."""
    names = sorted(names)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))


def sensitising(tree, pin, names):
    """Side states under which the output follows the pin, with the arc's sense in each."""
    found = []
    for side in states(set(names) - {pin}):
        low = evaluate(tree, {**side, pin: 0})
        high = evaluate(tree, {**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def verilog(tree):
    if isinstance(tree, str):
        return {"0": "1'b0", "1": "1'b1"}.get(tree, tree)
    operator, *branches = tree
    if operator == "!":
        return f"~{verilog(branches[0])}"
    return "(" + f" {operator} ".join(verilog(b) for b in branches) + ")"
