"""Liberty functions: evaluation, and the arcs that they make."""

import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def evaluate(text, levels):
    """The value (0 or 1) of a Liberty function with ! & * | + ^ and parentheses."""
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if other and other not in "!&*|+^()'":
            raise FunctionError(f"'{other}' in the function {text!r}")
        tokens.append(name or constant or other)
    if not tokens:
        raise FunctionError("an empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    def both():
        value = alone()
        while peek() in ("&", "*", "^"):
            if take() == "^":
                value ^= alone()
            else:
                value &= alone()
        return value

    def alone():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - alone()
        if token == "(":
            value = either()
            if peek() != ")":
                raise FunctionError(f"unbalanced parentheses in {text!r}")
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if token and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise FunctionError(f"{token} in {text!r} is no input of the cell")
            return levels[token]
        raise FunctionError(f"the function {text!r} ends early or holds '{token}'")

    value = either()
    if position != len(tokens):
        raise FunctionError(f"'{tokens[position]}' left over in {text!r}")
    return value


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str  # the input that moves
    output: str
    sense: str  # positive_unate or negative_unate
    side: tuple  # (input, level) held while the pin moves


def arcs(inputs, functions):
    """One arc for each input and output that it can switch, with the side state that lets it.

    Only one side state may let it: the characteriser has no way yet to find the slowest of several.
    """
    found = []
    for output, function in functions:
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            found_here = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(function, side | {pin: level}) for level in (0, 1))
                if low != high:
                    found_here.append(Arc(pin, output, "positive_unate" if high else "negative_unate", tuple(side.items())))
            if len(found_here) > 1:
                raise FunctionError(f"{output} = {function} switches with {pin} in {len(found_here)} side states, and only one is supported")
            found += found_here
    return found
