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


def names_in(text):
    return [name for name, _, _ in TOKEN.findall(text) if name]


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str  # the input that moves
    output: str
    sense: str  # positive_unate or negative_unate; for a three-state arc, that of the enable
    side: tuple  # (input, level) held while the pin moves
    kind: str = "combinational"  # or "three_state", for an enable pin
    rising: tuple = ()  # three-state arcs: the other inputs' levels that drive the output high, and low
    falling: tuple = ()


def arcs(inputs, functions, three_state=()):
    """One arc for each input and output that it can switch, with the side state that lets it.

    Only one side state may let it: the characteriser has no way yet to find the slowest of several. An input
    of an output's three-state expression gives one three-state arc instead, which covers enable and disable.
    """
    found, floats = [], dict(three_state)
    for output, function in functions:
        enable = floats.get(output, "0")
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            if pin in names_in(enable):
                found.append(three_state_arc(pin, output, function, enable, others))
                continue
            found_here = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                if any(evaluate(enable, side | {pin: level}) for level in (0, 1)):
                    continue
                low, high = (evaluate(function, side | {pin: level}) for level in (0, 1))
                if low != high:
                    found_here.append(Arc(pin, output, "positive_unate" if high else "negative_unate", tuple(side.items())))
            if len(found_here) > 1:
                raise FunctionError(f"{output} = {function} switches with {pin} in {len(found_here)} side states, and only one is supported")
            found += found_here
    return found


def three_state_arc(pin, output, function, enable, others):
    if pin in names_in(function):
        raise FunctionError(f"{pin} is in both the function and the three-state expression of {output}")
    floats_high = evaluate(enable, dict.fromkeys(others, 0) | {pin: 1})
    states = {}
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        on, off = side | {pin: 1 - floats_high}, side | {pin: floats_high}
        if not evaluate(enable, on) and evaluate(enable, off):
            states.setdefault(evaluate(function, on), tuple(side.items()))
    if set(states) != {0, 1}:
        raise FunctionError(f"{pin} does not enable {output} = {function} both high and low")
    return Arc(pin, output, "negative_unate" if floats_high else "positive_unate", (), "three_state", states[1], states[0])
