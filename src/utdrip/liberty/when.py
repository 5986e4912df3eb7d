import functools
import re

# Precedence, tightest first: ! and ', then & * and space, then ^, then | and +.
TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([0-9]+)|(.)", re.DOTALL)
AND = ("&", "*")
# The one state of a cell with no input: its when is constant true, and Liberty writes its
# groups with no when at all.
ALWAYS = "always"
TRUE = "1"
OR = ("|", "+")


class WhenError(ValueError):
    pass


def tokenize(text):
    if not isinstance(text, str):
        raise WhenError(f"expression must be a string, not {type(text).__name__}")
    tokens = []
    position = 0
    spaced = False
    while position < len(text):
        if text[position].isspace():
            position += 1
            spaced = True
            continue
        match = TOKEN.match(text, position)
        name, number, symbol = match.groups()
        if name:
            tokens.append(("name", name, spaced))
        elif number:
            if number not in ("0", "1"):
                raise WhenError(f"'{text}': constant {number} is not 0 or 1")
            tokens.append(("const", int(number), spaced))
        else:
            if symbol not in "!'&*|+^()":
                raise WhenError(f"'{text}': unknown character '{symbol}' at {position}")
            tokens.append(("op", symbol, spaced))
        position = match.end()
        spaced = False
    if not tokens:
        raise WhenError("empty expression")
    return tokens


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, symbol=None):
        token = self.peek()
        if token is None:
            raise WhenError(f"'{self.text}': expression ends after an operator")
        if symbol is not None and token != ("op", symbol, token[2]):
            raise WhenError(f"'{self.text}': expected '{symbol}', found '{token[1]}'")
        self.index += 1
        return token

    def is_op(self, symbols):
        token = self.peek()
        return token is not None and token[0] == "op" and token[1] in symbols

    def starts_operand(self):
        token = self.peek()
        return token is not None and (token[0] != "op" or token[1] in "!(")

    def binary(self, kind, symbols, lower):
        tree = lower()
        while self.is_op(symbols):
            self.take()
            tree = (kind, tree, lower())
        return tree

    def parse(self):
        tree = self.disjunction()
        token = self.peek()
        if token is not None:
            if token == ("op", ")", token[2]):
                raise WhenError(f"'{self.text}': unbalanced ')'")
            raise WhenError(f"'{self.text}': operands '{token[1]}' not joined by an operator")
        return tree

    def disjunction(self):
        return self.binary("or", OR, self.exclusive)

    def exclusive(self):
        return self.binary("xor", ("^",), self.conjunction)

    def conjunction(self):
        tree = self.negation()
        while True:
            if self.is_op(AND):
                self.take()
            elif not (self.starts_operand() and self.peek()[2]):
                return tree
            tree = ("and", tree, self.negation())

    def negation(self):
        if self.is_op(("!",)):
            self.take()
            return ("not", self.negation())
        tree = self.operand()
        while self.is_op(("'",)):
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        kind, value, _ = self.take()
        if kind in ("name", "const"):
            return (kind, value)
        if value == "(":
            tree = self.disjunction()
            if self.peek() is None:
                raise WhenError(f"'{self.text}': unbalanced '('")
            self.take(")")
            return tree
        raise WhenError(f"'{self.text}': operator '{value}' has no left operand")


@functools.lru_cache(maxsize=None)
def parse(text):
    """The expression's tree, of tuples, so that one tree serves every caller."""
    return Parser(text).parse()


def evaluate(expression, values):
    tree = parse(expression) if isinstance(expression, str) else expression
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "name":
        if tree[1] not in values:
            raise WhenError(f"'{tree[1]}' has no value (known: {', '.join(sorted(values))})")
        value = values[tree[1]]
        if value not in (0, 1):
            raise WhenError(f"'{tree[1]}' is {value!r}, not 0 or 1")
        return int(value)
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def names(text):
    found = []

    def walk(tree):
        if tree[0] == "name":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "const":
            for branch in tree[1:]:
                walk(branch)

    walk(parse(text))
    return found


def state_when(assign, order):
    if not assign and not order:
        return TRUE
    if not assign:
        raise WhenError("a state needs at least one pin")
    stray = [name for name in assign if name not in order]
    if stray:
        raise WhenError(f"pins {', '.join(stray)} are not in the port order {' '.join(order)}")
    terms = []
    for name in order:
        if name in assign:
            if assign[name] not in (0, 1):
                raise WhenError(f"'{name}' is {assign[name]!r}, not 0 or 1")
            terms.append(name if assign[name] else f"!{name}")
    return "&".join(terms)
