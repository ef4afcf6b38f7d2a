# ----------------------------------------------------------------------
#  logic.py   Liberty functions, side states and arcs
# ----------------------------------------------------------------------

import dataclasses
import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class LogicError(ValueError):
    pass


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function. Juxtaposition and * are AND, + and | are OR."""
    tokens = []
    for name, constant, symbol in _TOKEN.findall(function):
        if name or constant or symbol.strip():
            tokens.append(name or constant or symbol)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token in ("!",):
            return 1 - primary()
        if token == "(":
            value = disjunction()
            if peek() != ")":
                raise LogicError(f"unbalanced parentheses in {function!r}")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token and re.match(r"[A-Za-z_]", token):
            if token not in values:
                raise LogicError(f"{function!r} names {token}, which has no value")
            value = values[token]
        else:
            raise LogicError(f"cannot read {function!r} at {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def conjunction():
        value = exclusive()
        # Juxtaposed operands are ANDed, as Liberty writes "A B"
        while peek() in ("&", "*") or (peek() is not None and re.match(r"[(!A-Za-z_01]", peek())):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value ^= primary()
        return value

    def disjunction():
        value = conjunction()
        while peek() in ("|", "+"):
            take()
            value |= conjunction()
        return value

    result = disjunction()
    if position != len(tokens):
        raise LogicError(f"cannot read {function!r} past {tokens[position]!r}")
    return result


# Arcs

@dataclasses.dataclass
class Arc:
    pin: str
    output: str
    sense: str
    state: dict

    @property
    def when(self):
        return " & ".join(name if level else f"!{name}" for name, level in self.state.items()) or None

    @property
    def edges(self):
        """Output edge for the input's rise and for its fall."""
        return ("rise", "fall") if self.sense == "positive_unate" else ("fall", "rise")


def states(inputs, pin):
    sides = [name for name in inputs if name != pin]
    for bits in itertools.product((0, 1), repeat=len(sides)):
        yield dict(zip(sides, bits))


def arcs(view):
    """One arc per sensitising side state, found by Boolean difference, with its sense."""
    found = []
    for output in view.outputs:
        if not output.function:
            raise LogicError(f"{view.name}/{output.name} has no function")
        for pin in view.inputs:
            for state in states(view.inputs, pin):
                low = evaluate(output.function, {**state, pin: 0})
                high = evaluate(output.function, {**state, pin: 1})
                if low != high:
                    found.append(Arc(pin, output.name, "positive_unate" if high else "negative_unate", state))
    return found


def timing_sense(arcs_of_pin):
    senses = {arc.sense for arc in arcs_of_pin}
    return senses.pop() if len(senses) == 1 else "non_unate"
