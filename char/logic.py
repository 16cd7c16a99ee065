import itertools
import re

from char.spice import SpiceError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|(.))")


class LogicError(SpiceError):
    pass


class Expression:
    """A Liberty function: ! & | ^ and parentheses over pin names."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for match in TOKEN.finditer(text.strip()):
            name, constant, other = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif constant:
                self.tokens.append(("constant", int(constant)))
            elif other in "!&|^()*+":
                self.tokens.append(("op", {"*": "&", "+": "|"}.get(other, other)))
            elif other.strip():
                raise LogicError(f"'{text}': unexpected '{other}'")
        self.names = sorted({value for kind, value in self.tokens if kind == "name"})
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise LogicError(f"'{text}': unreadable after token {self.position}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, value):
        if self.peek() == ("op", value):
            self.position += 1
            return True
        return False

    def either(self):
        node = self.exclusive()
        while self.take("|"):
            node = ("|", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.take("^"):
            node = ("^", node, self.both())
        return node

    def both(self):
        node = self.unary()
        while self.take("&"):
            node = ("&", node, self.unary())
        return node

    def unary(self):
        if self.take("!"):
            return ("!", self.unary())
        kind, value = self.peek()
        if kind in ("name", "constant"):
            self.position += 1
            return (kind, value)
        if self.take("("):
            node = self.either()
            if not self.take(")"):
                raise LogicError(f"'{self.text}': missing ')'")
            return node
        raise LogicError(f"'{self.text}': expected a name at token {self.position}")

    def __call__(self, state):
        return self.evaluate(self.tree, state)

    def evaluate(self, node, state):
        kind = node[0]
        if kind == "name":
            if node[1] not in state:
                raise LogicError(f"'{self.text}': no value for {node[1]}")
            return state[node[1]]
        if kind == "constant":
            return node[1]
        if kind == "!":
            return 1 - self.evaluate(node[1], state)
        left, right = self.evaluate(node[1], state), self.evaluate(node[2], state)
        return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def assignments(pins):
    for values in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, values))


def when_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


class Arc:
    """One kind of output event caused by an edge on one input, over the side states that allow it."""

    def __init__(self, kind, pin, output_rising, input_rising, states):
        self.kind = kind
        self.pin = pin
        self.output_rising = output_rising
        self.input_rising = input_rising
        self.states = states

    @property
    def name(self):
        return f"{self.pin}_{self.kind}_{'rise' if self.output_rising else 'fall'}"


class Logic:
    def __init__(self, inputs, output, function, three_state=None):
        self.inputs = list(inputs)
        self.output = output
        self.function = Expression(function)
        self.three_state = Expression(three_state) if three_state else None
        unknown = set(self.function.names) - set(self.inputs)
        if self.three_state:
            unknown |= set(self.three_state.names) - set(self.inputs)
        if unknown:
            raise LogicError(f"{', '.join(sorted(unknown))} not among the inputs {', '.join(self.inputs)}")

    def enabled(self, state):
        return not self.three_state or not self.three_state(state)

    def value(self, state):
        return self.function(state)

    def others(self, pin):
        return [other for other in self.inputs if other != pin]

    def arcs(self):
        """Combinational, three-state enable and disable arcs, each with its side states."""
        found = []
        for pin in self.inputs:
            groups = {}
            for side in assignments(self.others(pin)):
                low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
                if self.enabled(low) and self.enabled(high) and self.value(low) != self.value(high):
                    for input_rising in (True, False):
                        before, after = (low, high) if input_rising else (high, low)
                        key = ("combinational", bool(self.value(after)), input_rising)
                        groups.setdefault(key, []).append(side)
                elif self.enabled(low) != self.enabled(high):
                    on, off = (low, high) if self.enabled(low) else (high, low)
                    enable_rising = on is high
                    value = bool(self.value(on))
                    groups.setdefault(("enable", value, enable_rising), []).append(side)
                    groups.setdefault(("disable", not value, not enable_rising), []).append(side)
            for (kind, output_rising, input_rising), states in sorted(groups.items()):
                found.append(Arc(kind, pin, output_rising, input_rising, states))
        return found

    def sense(self, arcs):
        """Liberty timing sense of a group of arcs of one kind from one pin."""
        if arcs[0].kind == "combinational":
            senses = {arc.input_rising == arc.output_rising for arc in arcs}
        else:
            # three-state arcs take the sense of the edge that enables or disables
            senses = {arc.input_rising for arc in arcs}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"
