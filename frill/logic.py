"""Liberty function expressions: parsed once, evaluated for characterisation, written as Verilog.

Precedence is Liberty's: ! binds first, then ^, then &, then |. Verilog ranks & above ^, so the
Verilog form is written fully parenthesised rather than copied.
"""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()01])|(\S))")


class ExpressionError(Exception):
    pass


def parse(text, names, where="function"):
    """A tree of tuples: ("pin", name), ("const", 0 or 1), ("not", a), (op, a, b) for op in & ^ |."""
    tokens = []
    for name, symbol, other in TOKEN.findall(text):
        if other:
            raise ExpressionError(f"{where}: cannot read {other!r} in {text!r}")
        if name and name not in names:
            raise ExpressionError(f"{where}: {text!r} reads {name}, which is no input")
        tokens.append(("pin", name) if name else ("const", int(symbol)) if symbol in "01" else symbol)
    if not tokens:
        raise ExpressionError(f"{where}: an empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(level):
        operators = ["|", "&", "^"]
        if level == len(operators):
            return unary()
        left = binary(level + 1)
        while peek() == operators[level]:
            take()
            left = (operators[level], left, binary(level + 1))
        return left

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            return ("not", unary())
        if token == "(":
            inner = binary(0)
            if peek() != ")":
                raise ExpressionError(f"{where}: unbalanced parentheses in {text!r}")
            take()
            return inner
        if isinstance(token, tuple):
            return token
        raise ExpressionError(f"{where}: {text!r} ends or breaks where a pin is expected")

    tree = binary(0)
    if position != len(tokens):
        raise ExpressionError(f"{where}: cannot read {text!r} past token {position + 1}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    return f"({verilog(tree[1])} {kind} {verilog(tree[2])})"
