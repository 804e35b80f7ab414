import itertools
import re


class LogicError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse(text):
    """A Liberty function (!, &, ^, |, parentheses) as a nested tuple."""
    tokens = []
    for name, constant, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol.strip():
            if symbol not in "!&^|()":
                raise LogicError(f"'{text}': unexpected '{symbol}'")
            tokens.append(("op", symbol))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take(op):
        nonlocal position
        if peek() == ("op", op):
            position += 1
            return True
        return False

    def binary(level):
        operators = "|^&"
        if level == len(operators):
            return unary()
        node = binary(level + 1)
        while take(operators[level]):
            node = (operators[level], node, binary(level + 1))
        return node

    def unary():
        nonlocal position
        if take("!"):
            return ("!", unary())
        if take("("):
            node = binary(0)
            if not take(")"):
                raise LogicError(f"'{text}': missing ')'")
            return node
        kind, value = peek()
        if kind in ("name", "const"):
            position += 1
            return (kind, value)
        raise LogicError(f"'{text}': expected a name at token {position + 1}")

    tree = binary(0)
    if position != len(tokens):
        raise LogicError(f"'{text}': unexpected text after token {position}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise LogicError(f"no value for {tree[1]}")
        return int(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(branch) for branch in tree[1:]))


def verilog(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "!":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"


def sensitizing_states(function, pin, inputs):
    """Side-input states in which `pin` alone switches the output, with the output's sense."""
    tree = parse(function)
    sides = [name for name in inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(sides)):
        state = dict(zip(sides, levels))
        low = evaluate(tree, state | {pin: 0})
        high = evaluate(tree, state | {pin: 1})
        if low != high:
            states.append((state, "positive" if high > low else "negative"))
    return states


def timing_sense(states):
    senses = {sense for _, sense in states}
    if senses == {"positive"}:
        return "positive_unate"
    if senses == {"negative"}:
        return "negative_unate"
    return "non_unate"
