import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
SYNONYMS = {"*": "&", "+": "|"}  # as the kit's Liberty writes & and |


class FunctionError(Exception):
    pass


# PARSER
# Liberty precedence, tightest first: !, & (or *), ^, | (or +)
def parse(text):
    """Evaluator of a Liberty function: a callable taking {pin: 0 or 1}."""
    tokens = []
    for name, constant, other in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif other.strip():
            if other not in "!&|^()*+":
                raise FunctionError(f"{text!r}: unknown operator {other!r}")
            tokens.append(("operator", SYNONYMS.get(other, other)))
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


def evaluator(function, inputs):
    """Evaluator of an output's function over the inputs; a name that is no input fails."""
    unknown = [name for name in names(function) if name not in inputs]
    if unknown:
        raise FunctionError(f"{function!r}: {', '.join(unknown)} is not an input")
    return parse(function)


def sensitising(function, inputs, pin):
    """(side state, sense) for every state of the other inputs in which the output
    follows the pin; sense is positive_unate or negative_unate."""
    evaluate = evaluator(function, inputs)
    found = []
    for state in states([name for name in inputs if name != pin]):
        low = evaluate({**state, pin: 0})
        high = evaluate({**state, pin: 1})
        if low != high:
            found.append((state, "positive_unate" if high else "negative_unate"))
    return found


# GROUPS OF SIDE STATES
def side_groups(function, inputs, pin):
    """(condition, [(side state, sense)]) for each group of the states in which the output
    follows the pin, in the order of the conditions. A state's condition holds the side pins
    whose flip changes the pair of outputs (pin low, pin high), and the fewest further pins
    that make every state meeting it give the same pair. If two conditions would both hold
    in one state, each state is a group of its own."""
    if pin not in inputs:
        raise FunctionError(f"{pin} is not an input")
    evaluate = evaluator(function, inputs)
    side = [name for name in inputs if name != pin]
    every = states(side)

    def pair(state):
        return evaluate({**state, pin: 0}), evaluate({**state, pin: 1})

    def alike(state, kept):
        return all(pair(other) == pair(state) for other in every
                   if all(other[name] == state[name] for name in kept))

    found = {}
    for state in every:
        outputs = pair(state)
        if outputs[0] == outputs[1]:
            continue
        flipped = [name for name in side if pair({**state, name: 1 - state[name]}) != outputs]
        others = [name for name in side if name not in flipped]
        kept = next(set(flipped) | set(extra) for count in range(len(others) + 1)
                    for extra in itertools.combinations(others, count) if alike(state, set(flipped) | set(extra)))
        key = tuple((name, state[name]) for name in side if name in kept)
        found.setdefault(key, []).append((state, "positive_unate" if outputs[1] else "negative_unate"))
    sensitised = [state for members in found.values() for state, _ in members]
    for key, members in found.items():
        if sum(all(state[name] == value for name, value in key) for state in sensitised) != len(members):
            found = {tuple(state.items()): [(state, sense)] for members in found.values()
                     for state, sense in members}
            break
    return [(dict(key), found[key]) for key in sorted(found)]


def when_groups(function, inputs, pin):
    """The groups of side_groups that get an arc with a `when`. One group that holds every
    state gets none, because its arc would repeat the default arc."""
    found = side_groups(function, inputs, pin)
    return found if len(found) > 1 else []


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
