import itertools

from keel.function import Parser, support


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


def constant(text):
    """Level of an output whose Liberty function is a constant, True for 1."""
    level = {"1": True, "0": False}.get(text.strip()) if isinstance(text, str) else None
    if level is None:
        raise ValueError(f"function {text!r} is not the constant 1 or 0 that an output with no input needs")
    return level


def when(state):
    """Liberty condition of an input state."""
    return " & ".join(name if level else f"!{name}" for name, level in state.items())


def sensitising(text, inputs, pin):
    """Side states under which the output follows pin, each with the sense of the arc.

    Only the inputs that the function names are swept. The rest, the inputs of another gate in the same
    cell, are held low, so that a cell of several gates does not multiply the states of each arc."""
    output = function(text, inputs)
    named = support(text, inputs)
    if pin not in named:
        return []
    found = []
    for swept in states([name for name in named if name != pin]):
        side = {name: swept.get(name, False) for name in inputs if name != pin}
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
