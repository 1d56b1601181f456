import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(Exception):
    pass


# PARSER
# Liberty precedence, tightest first: !, &, ^, |
def parse(text):
    """Evaluator of a Liberty function: a callable taking {pin: 0 or 1}."""
    tokens = []
    for name, constant, other in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif other.strip():
            if other not in "!&|^()":
                raise FunctionError(f"{text!r}: unknown operator {other!r}")
            tokens.append(("operator", other))
    if not tokens:
        raise FunctionError(f"{text!r}: empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operator, operand, combine):
        def rule():
            node = operand()
            while peek() == ("operator", operator):
                take()
                left, right = node, operand()
                node = (lambda a, b: lambda state: combine(a(state), b(state)))(left, right)
            return node
        return rule

    def unary():
        kind, value = peek()
        if (kind, value) == ("operator", "!"):
            take()
            inner = unary()
            return lambda state: 1 - inner(state)
        if (kind, value) == ("operator", "("):
            take()
            inner = either()
            if peek() != ("operator", ")"):
                raise FunctionError(f"{text!r}: unbalanced parenthesis")
            take()
            return inner
        if kind == "name":
            take()
            return lambda state: state[value]
        if kind == "constant":
            take()
            return lambda state: value
        raise FunctionError(f"{text!r}: operand expected at token {position + 1}")

    both = binary("&", unary, lambda a, b: a & b)
    differ = binary("^", both, lambda a, b: a ^ b)
    either = binary("|", differ, lambda a, b: a | b)
    tree = either()
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return tree


def names(text):
    return sorted({name for name, _, _ in TOKEN.findall(text) if name})


# SIDE STATES
def states(pins):
    """Every assignment of 0 and 1 to the pins, in counting order."""
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def condition(state):
    """Liberty condition that holds in exactly this state, e.g. A&!B."""
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def sensitising(function, inputs, pin):
    """(side state, sense) for every state of the other inputs in which the output
    follows the pin; sense is positive_unate or negative_unate."""
    evaluate = parse(function)
    found = []
    for state in states([name for name in inputs if name != pin]):
        low = evaluate({**state, pin: 0})
        high = evaluate({**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    return found


def arc_sense(senses):
    unique = set(senses)
    if not unique:
        raise FunctionError("an arc needs at least one sensitising state")
    return unique.pop() if len(unique) == 1 else "non_unate"


def input_edge(sense, output_edge):
    """Input edge that makes the output move by output_edge in a state of this sense."""
    if sense == "positive_unate":
        return output_edge
    if sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise FunctionError(f"a single state has a unate sense, not {sense}")
