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
