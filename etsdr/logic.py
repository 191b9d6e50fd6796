# Boolean functions of the true rails
import re

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    for name, symbol in TOKEN.findall(text):
        if name or symbol.strip():
            tokens.append(name or symbol)
    return tokens


def evaluate(text, values):
    """Value (0 or 1) of a function in Liberty syntax (! & | ^ and parentheses) for the given inputs."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise FunctionError(f"{text!r}: expected {expected or 'more'} at token {position}")
        position += 1
        return token

    # precedence from loose to tight: | then ^ then &
    def either():
        value = exclusive()
        while peek() == "|":
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = unary()
        while peek() == "&":
            take()
            value &= unary()
        return value

    def unary():
        token = take()
        if token == "!":
            return 1 - unary()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token not in values:
            raise FunctionError(f"{text!r}: unknown input {token}")
        return int(bool(values[token]))

    value = either()
    if peek() is not None:
        raise FunctionError(f"{text!r}: unexpected {peek()!r}")
    return value


def to_verilog(text):
    """The same function with Verilog operators."""
    return text.replace("!", "~")
