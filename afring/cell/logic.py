"""Liberty boolean expressions"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!'&*|+^()])|(\S))")


class LogicError(ValueError):
    pass


def tokens(text):
    found = []
    for name, operator, other in TOKEN.findall(text):
        if other:
            raise LogicError(f"{text!r}: unexpected {other!r}")
        found.append(name or operator)
    return found


class Expression:
    """A parsed expression: ! and a trailing ' invert, ^ is XOR, & and * are AND, | and + are OR, in that order of
    binding, and two operands side by side are ANDed, as in Liberty."""

    def __init__(self, text):
        if not isinstance(text, str) or not text.strip():
            raise LogicError(f"{text!r} is not an expression")
        self.text = text
        self.words = tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.words):
            raise LogicError(f"{text!r}: unexpected {self.words[self.position]!r}")
        del self.words

    def _peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def _take(self):
        word = self._peek()
        if word is None:
            raise LogicError(f"{self.text!r} ends early")
        self.position += 1
        return word

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek() in ("&", "*") or (self._peek() not in (None, "|", "+", "^", ")", "'")):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._unary())
        word = self._take()
        if word == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"{self.text!r}: unbalanced parentheses")
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word):
            node = ("pin", word)
        else:
            raise LogicError(f"{self.text!r}: unexpected {word!r}")
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def pins(self):
        found, stack = set(), [self.tree]
        while stack:
            node = stack.pop()
            if node[0] == "pin":
                found.add(node[1])
            else:
                stack.extend(node[1:])
        return found

    def __call__(self, levels):
        """The value for levels, a map of every named pin to 0 or 1."""
        def value(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in levels:
                    raise LogicError(f"{self.text!r}: no level for {node[1]}")
                return bool(levels[node[1]])
            if kind == "not":
                return not value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]
        return int(value(self.tree))


def active_level(expression):
    """(pin, level at which it is true) of a single-pin expression such as "!RESET_B"."""
    parsed = Expression(expression)
    pins = parsed.pins()
    if len(pins) != 1:
        raise LogicError(f"{expression!r} names {sorted(pins)}, not one pin")
    pin = pins.pop()
    levels = [level for level in (0, 1) if parsed({pin: level})]
    if len(levels) != 1:
        raise LogicError(f"{expression!r} is constant")
    return pin, levels[0]


def assignments(pins):
    """Every assignment of 0 and 1 to pins, in counting order."""
    pins = list(pins)
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]
