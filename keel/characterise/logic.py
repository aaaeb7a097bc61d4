import itertools

from keel.verilog import Parser


def evaluate(tree, values):
    if isinstance(tree, str):
        return values[tree]
    operator, operands = tree
    results = [evaluate(operand, values) for operand in operands]
    if operator == "!":
        return not results[0]
    if operator == "&":
        return all(results)
    if operator == "|":
        return any(results)
    if operator == "^":
        return sum(results) % 2 == 1
    raise ValueError(f"unknown operator {operator!r}")


def function(text, inputs):
    tree = Parser(text, set(inputs)).parse()
    return lambda values: evaluate(tree, values)


def states(inputs):
    """Every assignment of the inputs, A as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def when(state):
    """Liberty condition of an input state."""
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def sensitising(text, inputs, pin):
    """Side states under which the output follows pin, each with the sense of the arc."""
    output = function(text, inputs)
    others = [name for name in inputs if name != pin]
    found = []
    for side in states(others):
        low, high = output({**side, pin: False}), output({**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def arc_sense(text, inputs, pin):
    senses = {sense for _, sense in sensitising(text, inputs, pin)}
    if not senses:
        raise ValueError(f"the output of {text!r} never follows {pin}")
    if len(senses) > 1:
        raise ValueError(f"the output of {text!r} follows {pin} in both senses, which these benches do not cover")
    return senses.pop()
