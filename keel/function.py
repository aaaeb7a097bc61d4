import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")

# Liberty binds ! first, then ^, then &, then |.
BINARY = ("|", "&", "^")


def tokens(function):
    found, position = [], 0
    while position < len(function):
        if function[position:].isspace():
            break
        match = TOKEN.match(function, position)
        if not match:
            raise ValueError(f"function {function!r}: cannot translate {function[position:].strip()!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


class Parser:
    def __init__(self, function, names):
        self.function = function
        self.names = names
        self.tokens = tokens(function)
        self.position = 0

    def fail(self, text):
        raise ValueError(f"function {self.function!r}: {text}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.binary(0)
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return tree

    def binary(self, level):
        if level == len(BINARY):
            return self.unary()
        operator = BINARY[level]
        operands = [self.binary(level + 1)]
        while self.peek() == operator:
            self.take()
            operands.append(self.binary(level + 1))
        return operands[0] if len(operands) == 1 else (operator, operands)

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", [self.unary()])
        if token == "(":
            tree = self.binary(0)
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return tree
        if token is None:
            self.fail("ends early")
        if token in "&|^)":
            self.fail(f"unexpected {token!r}")
        if token not in self.names:
            self.fail(f"{token} is not an input")
        if self.peek() is not None and self.peek() not in BINARY + (")",):
            # Liberty reads two operands side by side as AND. We refuse it rather than guess.
            self.fail(f"no operator after {token}")
        return token


def support(function, inputs):
    """The inputs that a Liberty function names, in the order of inputs. A constant names none."""
    if function.strip() in ("0", "1"):
        return []
    named, todo = set(), [Parser(function, set(inputs)).parse()]
    while todo:
        tree = todo.pop()
        if isinstance(tree, str):
            named.add(tree)
        else:
            todo += tree[1]
    return [name for name in inputs if name in named]
