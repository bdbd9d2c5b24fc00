import itertools
import re

from ducat.char import Failure

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*|[01])|([!'&*|+^()]))")


def tokens(text):
    found, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise Failure(f"cannot read the function {text!r} at {text[at:]!r}")
        found.append(match[1] or match[2])
        at = match.end()
        while at < len(text) and text[at].isspace():
            at += 1
    return found


class Expression:
    """Liberty's function syntax: ! and ' invert, then ^, then & * or a space, then | +."""

    def __init__(self, text):
        self.text = text
        self.words = tokens(text)
        self.at = 0
        if not self.words:
            raise Failure(f"the function {text!r} is empty")
        self.tree = self.either()
        if self.at != len(self.words):
            raise Failure(f"cannot read the function {text!r} at {' '.join(self.words[self.at:])!r}")

    def peek(self):
        return self.words[self.at] if self.at < len(self.words) else None

    def take(self):
        word = self.peek()
        self.at += 1
        return word

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while self.peek() is not None and self.peek() not in ("|", "+", ")"):
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.differ())
        return tree

    def differ(self):
        tree = self.factor()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.factor())
        return tree

    def factor(self):
        word = self.take()
        if word == "!":
            tree = ("not", self.factor())
        elif word == "(":
            tree = self.either()
            if self.take() != ")":
                raise Failure(f"the function {self.text!r} has an open parenthesis")
        elif word is None or not re.fullmatch(r"[A-Za-z_][\w\[\]]*|[01]", word):
            raise Failure(f"cannot read the function {self.text!r} at {word!r}")
        else:
            tree = ("const", int(word)) if word in ("0", "1") else ("pin", word)
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "pin":
            return {tree[1]}
        if tree[0] == "const":
            return set()
        return set().union(*(self.names(branch) for branch in tree[1:]))

    def __call__(self, levels, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "pin":
            if tree[1] not in levels:
                raise Failure(f"the function {self.text!r} names {tree[1]}, which is not an input")
            return levels[tree[1]]
        if kind == "const":
            return tree[1]
        if kind == "not":
            return 1 - self(levels, tree[1])
        left, right = self(levels, tree[1]), self(levels, tree[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def states(pins):
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def sense(cases):
    """cases are (level of the related pin that makes the output rise) for each side state."""
    levels = set(cases)
    return "positive_unate" if levels == {1} else "negative_unate" if levels == {0} else "non_unate"


class Output:
    def __init__(self, pin, inputs, function, three_state=""):
        self.pin, self.inputs = pin, list(inputs)
        self.function = Expression(function)
        self.off = Expression(three_state) if three_state else None
        for name in self.function.names() | (self.off.names() if self.off else set()):
            if name not in self.inputs:
                raise Failure(f"the function of {pin} names {name}, which is not an input")

    def driven(self, levels):
        return self.off is None or not self.off(levels)

    def data_arcs(self):
        """{related pin: [(side state, level of the related pin that makes the output rise)]}."""
        arcs = {}
        for pin in self.inputs:
            others = [other for other in self.inputs if other != pin]
            for side in states(others):
                low, high = side | {pin: 0}, side | {pin: 1}
                if self.driven(low) and self.driven(high) and self.function(low) != self.function(high):
                    arcs.setdefault(pin, []).append((side, 1 if self.function(high) else 0))
        return arcs

    def enable_arcs(self):
        """{enable pin: (its enabling level, [(side state, output level once enabled)])}."""
        arcs = {}
        if self.off is None:
            return arcs
        for pin in self.inputs:
            others = [other for other in self.inputs if other != pin]
            for side in states(others):
                low, high = side | {pin: 0}, side | {pin: 1}
                if self.driven(low) != self.driven(high):
                    on = high if self.driven(high) else low
                    level, cases = arcs.setdefault(pin, (on[pin], []))
                    if on[pin] != level:
                        raise Failure(f"{pin} enables {self.pin} at both levels, which ducat.char does not time")
                    cases.append((side, self.function(on)))
        return arcs


# the stored state and its complement, as Liberty's ff group names them
STATE, INVERSE = "IQ", "IQN"


def reads_state(text):
    return bool({STATE, INVERSE} & Expression(text).names())


def clock_edge(text, inputs, key):
    """(clock pin, its level after the edge) of a clocked_on expression, which is a pin or its complement."""
    tree, level = Expression(text).tree, 1
    while tree[0] == "not":
        tree, level = tree[1], 1 - level
    if tree[0] != "pin":
        raise Failure(f"{key} {text!r} is not a pin or its complement")
    if tree[1] not in inputs:
        raise Failure(f"{key} {text!r} names {tree[1]}, which is not an input")
    return tree[1], level


class Storage:
    """A flip-flop as its ff group states it: the clock edges that capture next_state, and the clear."""

    def __init__(self, flop, inputs, functions):
        self.inputs = list(inputs)
        texts = {key: getattr(flop, key, None) for key in ("clocked_on", "next_state", "clocked_on_also", "clear")}
        for key, text in texts.items():
            if text is None and key in ("clocked_on_also", "clear"):
                texts[key] = text = ""
            if not isinstance(text, str) or (key in ("clocked_on", "next_state") and not text.strip()):
                raise Failure(f"the flop description has no {key}")
        self.clock, first = clock_edge(texts["clocked_on"], self.inputs, "clocked_on")
        self.captures = [first]
        if texts["clocked_on_also"].strip():
            clock, level = clock_edge(texts["clocked_on_also"], self.inputs, "clocked_on_also")
            if clock != self.clock:
                raise Failure(f"clocked_on_also names the clock {clock}, and clocked_on names {self.clock}")
            if level == first:
                raise Failure(f"clocked_on and clocked_on_also name the same edge of {clock}")
            self.captures.append(level)
        self.next_state = Expression(texts["next_state"])
        self.clear = Expression(texts["clear"]) if texts["clear"].strip() else None
        known = set(self.inputs) | {STATE, INVERSE}
        for key, expression in (("next_state", self.next_state), ("clear", self.clear)):
            names = expression.names() if expression else set()
            if names - known:
                raise Failure(f"{key} {expression.text!r} names {', '.join(sorted(names - known))}, which is not an input")
            if self.clock in names:
                raise Failure(f"{key} {expression.text!r} reads the clock {self.clock}")
        if self.clear and self.clear.names() & {STATE, INVERSE}:
            raise Failure(f"clear {self.clear.text!r} reads the stored state")
        self.functions = {pin: Expression(text) for pin, text in functions.items()}
        for pin, expression in self.functions.items():
            if expression.names() - known:
                raise Failure(f"the function of {pin} names {', '.join(sorted(expression.names() - known))}, which is not an input")
        if not any(expression.names() & {STATE, INVERSE} for expression in self.functions.values()):
            raise Failure(f"no output shows the stored state {STATE} or {INVERSE}")
        self.flop = texts

    @property
    def timing_types(self):
        return ["rising_edge" if level else "falling_edge" for level in self.captures]

    def value(self, expression, levels, state):
        """The expression with the stored state, or None where it depends on a state that is not known."""
        found = {expression(levels | {STATE: q, INVERSE: 1 - q}) for q in ((0, 1) if state is None else (state,))}
        return found.pop() if len(found) == 1 else None

    def cleared(self, levels):
        return self.clear is not None and bool(self.clear(levels))

    def move(self, levels, state, pin, level):
        """(levels, state) after one input moves to a level."""
        after = levels | {pin: level}
        if self.cleared(after):
            return after, 0
        if pin == self.clock and levels[pin] != level and level in self.captures:
            return after, self.value(self.next_state, levels, state)
        return after, state

    def shown(self, levels, state):
        return {pin: self.value(expression, levels, state) for pin, expression in self.functions.items()}

    def start(self):
        """Inputs low, the clock before its first capturing edge, and the clear asserted where there is one."""
        levels = dict.fromkeys(self.inputs, 0) | {self.clock: 1 - self.captures[0]}
        if self.clear is not None:
            pins = sorted(self.clear.names())
            for chosen in states(pins):
                if self.clear(levels | chosen):
                    levels |= chosen
                    break
            else:
                raise Failure(f"clear {self.clear.text!r} is never true")
        return levels, 0 if self.cleared(levels) else None
