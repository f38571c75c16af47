import itertools
import re
from dataclasses import dataclass
from typing import Mapping
from .errors import AccordError


class LogicError(AccordError):
    pass


# function strings

_TOKEN = re.compile(
    r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(?P<constant>[01])(?![A-Za-z0-9_])|(?P<operator>[!'&*|+^()]))"
)
_STARTS_OPERAND = {"name", "constant", "!", "("}


def _tokens(text: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if match is None:
            raise LogicError(f"function {text!r} has an unexpected character at column {position + 1}")
        kind = match.lastgroup
        value = match.group(kind)
        tokens.append((value if kind == "operator" else kind, value))
        position = match.end()
    return tokens


class _Parser:
    # precedence from tight to loose: not, and, xor, or
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def fail(self, problem: str):
        raise LogicError(f"function {self.text!r}: {problem}")

    def peek(self) -> str | None:
        return self.tokens[self.position][0] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("is empty")
        tree = self.or_expression()
        if self.peek() is not None:
            self.fail(f"unexpected {self.tokens[self.position][1]!r} at token {self.position + 1}")
        return tree

    def or_expression(self):
        tree = self.xor_expression()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.xor_expression())
        return tree

    def xor_expression(self):
        tree = self.and_expression()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.and_expression())
        return tree

    def and_expression(self):
        tree = self.unary()
        while True:
            kind = self.peek()
            if kind in ("&", "*"):
                self.take()
            elif kind not in _STARTS_OPERAND:
                return tree
            tree = ("and", tree, self.unary())

    def unary(self):
        kind = self.peek()
        if kind == "!":
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind = self.peek()
        if kind is None:
            self.fail("ends where an operand is expected")
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", int(value))
        if kind == "(":
            tree = self.or_expression()
            if self.peek() != ")":
                self.fail("has an unclosed parenthesis")
            self.take()
            return tree
        self.fail(f"unexpected {value!r} at token {self.position}")


def _evaluate(tree, values: Mapping[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def _pins(tree) -> list[str]:
    if tree[0] == "pin":
        return [tree[1]]
    if tree[0] == "constant":
        return []
    return [pin for branch in tree[1:] for pin in _pins(branch)]


@dataclass(frozen=True)
class Function:
    text: str
    tree: tuple
    pins: tuple[str, ...]

    def __call__(self, values: Mapping[str, int]) -> int:
        missing = [pin for pin in self.pins if pin not in values]
        if missing:
            raise LogicError(f"function {self.text!r} needs a level for {', '.join(missing)}")
        return _evaluate(self.tree, values)


def parse(text: str) -> Function:
    if not isinstance(text, str):
        raise LogicError(f"function {text!r} is not a string")
    tree = _Parser(text).parse()
    return Function(text=text, tree=tree, pins=tuple(dict.fromkeys(_pins(tree))))


# timing arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    when: tuple[tuple[str, int], ...]
    when_string: str


def when_string(when: tuple[tuple[str, int], ...]) -> str:
    return "&".join(pin if level else "!" + pin for pin, level in when)


def arcs(function: "str | Function", inputs: list[str], output: str) -> list[Arc]:
    if not isinstance(function, Function):
        function = parse(function)

    if len(set(inputs)) != len(inputs):
        raise LogicError(f"input list {inputs} of {output} repeats a pin")
    unknown = [pin for pin in function.pins if pin not in inputs]
    if unknown:
        raise LogicError(
            f"function {function.text!r} of {output} uses {', '.join(unknown)}, which is not among the inputs {inputs}"
        )

    found = []
    for pin in inputs:
        sides = [side for side in inputs if side != pin]
        for levels in itertools.product((0, 1), repeat=len(sides)):
            state = dict(zip(sides, levels))
            low = function({**state, pin: 0})
            high = function({**state, pin: 1})
            if low == high:
                continue
            when = tuple(zip(sides, levels))
            found.append(
                Arc(
                    pin=pin,
                    output=output,
                    sense="negative_unate" if high == 0 else "positive_unate",
                    when=when,
                    when_string=when_string(when),
                )
            )
    return found
