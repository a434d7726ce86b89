from __future__ import annotations

import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(ValueError):
    """A Liberty function that cannot be read, or a name it lacks a value for."""


@dataclass(frozen=True)
class Expression:
    """A Liberty boolean function: ``!`` and postfix ``'`` for not, ``&``, ``*`` or a space for and,
    ``|`` or ``+`` for or, ``^`` for xor, parentheses, 0 and 1."""
    text: str

    def __post_init__(self):
        self.names()

    def names(self) -> set[str]:
        return {t for kind, t in _tokens(self.text) if kind == "name"}

    def __call__(self, values: dict[str, int]) -> int:
        parser = _Parser(_tokens(self.text), values)
        result = parser.either()
        if parser.position != len(parser.tokens):
            raise FunctionError(f"{self.text!r}: unexpected {parser.tokens[parser.position][1]!r}")
        return result


def _tokens(text: str) -> list[tuple[str, str]]:
    out, position = [], 0
    text = text.strip()
    while position < len(text):
        m = TOKEN.match(text, position)
        if not m or m.end() == position:
            break
        name, constant, other = m.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("constant", constant))
        elif other in "!'&*|+^()":
            out.append(("operator", other))
        elif other.strip():
            raise FunctionError(f"{text!r}: cannot read {other!r}")
        position = m.end()
    if not out:
        raise FunctionError(f"{text!r}: an empty function")
    return out


class _Parser:
    def __init__(self, tokens, values):
        self.tokens, self.values, self.position = tokens, values, 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, operator: str) -> bool:
        if self.peek() == ("operator", operator):
            self.position += 1
            return True
        return False

    def either(self) -> int:
        value = self.both()
        while True:
            if self.take("|") or self.take("+"):
                value = value | self.both()
            elif self.take("^"):
                value = value ^ self.both()
            else:
                return value

    def both(self) -> int:
        value = self.negated()
        while True:
            kind, token = self.peek()
            if self.take("&") or self.take("*"):
                value = value & self.negated()
            elif kind in ("name", "constant") or (kind, token) in (("operator", "!"), ("operator", "(")):
                value = value & self.negated()
            else:
                return value

    def negated(self) -> int:
        if self.take("!"):
            return 1 - self.negated()
        value = self.atom()
        while self.take("'"):
            value = 1 - value
        return value

    def atom(self) -> int:
        kind, token = self.peek()
        if kind is None:
            raise FunctionError("a function ends where a term is due")
        self.position += 1
        if kind == "constant":
            return int(token)
        if kind == "name":
            if token not in self.values:
                raise FunctionError(f"no value for {token!r}")
            return int(self.values[token]) & 1
        if token == "(":
            value = self.either()
            if not self.take(")"):
                raise FunctionError("a parenthesis is not closed")
            return value
        raise FunctionError(f"unexpected {token!r}")
