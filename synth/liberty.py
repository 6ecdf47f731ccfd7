# ----------------------------------------------------------------------------
# liberty.py : Liberty cell reader and function translation
# ----------------------------------------------------------------------------

import re
from typing import NamedTuple, Optional


class LibertyError(ValueError):
    pass


class Pin(NamedTuple):
    direction: str
    capacitance: Optional[float]
    function: Optional[str]


class Flop(NamedTuple):
    state: str
    state_inverted: str
    clocked_on: str
    next_state: str
    clear: Optional[str]
    preset: Optional[str]


class Cell(NamedTuple):
    name: str
    pins: dict
    flop: Optional[Flop]


# ---------------------------------------------------------------- groups

TOKEN = re.compile(r'\s*(?:"((?:[^"\\]|\\.)*)"|([A-Za-z0-9_.+\-!*\'^&|]+)|([(){}:;,]))')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = text.replace("\\\n", " ")
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"unreadable Liberty text near {text[position:position + 40]!r}")
            return
        position = match.end()
        quoted, word, mark = match.groups()
        if quoted is not None:
            yield ("string", quoted)
        elif word is not None:
            yield ("word", word)
        else:
            yield ("mark", mark)


class Group(NamedTuple):
    kind: str
    args: list
    attributes: dict
    groups: list


def _parse_group(tokens, index):
    """One `kind (args) { ... }` group starting at tokens[index]."""
    kind = tokens[index][1]
    if tokens[index + 1] != ("mark", "("):
        raise LibertyError(f"group {kind} has no argument list")
    index += 2
    args = []
    while tokens[index] != ("mark", ")"):
        if tokens[index][0] != "mark":
            args.append(tokens[index][1])
        index += 1
    index += 1
    if tokens[index] != ("mark", "{"):
        raise LibertyError(f"group {kind} ({', '.join(args)}) has no body")
    index += 1
    attributes, groups = {}, []
    while tokens[index] != ("mark", "}"):
        name = tokens[index]
        if name[0] == "mark":
            raise LibertyError(f"unexpected {name[1]!r} in group {kind}")
        following = tokens[index + 1]
        if following == ("mark", ":"):
            value = tokens[index + 2]
            if value[0] == "mark":
                raise LibertyError(f"attribute {name[1]} in group {kind} has no value")
            attributes[name[1]] = value[1]
            index += 3
            if tokens[index] == ("mark", ";"):
                index += 1
        elif following == ("mark", "("):
            close = index + 2
            while tokens[close] != ("mark", ")"):
                close += 1
            if tokens[close + 1] == ("mark", "{"):
                group, index = _parse_group(tokens, index)
                groups.append(group)
            else:
                index = close + 1
                if tokens[index] == ("mark", ";"):
                    index += 1
        else:
            raise LibertyError(f"unexpected {following[1]!r} after {name[1]} in group {kind}")
    return Group(kind, args, attributes, groups), index + 1


def _cell_text(text, name):
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise LibertyError(f"cell {name} is not in the library")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise LibertyError(f"cell {name} is not closed")


# ----------------------------------------------------------------- cells

def _number(value, what):
    try:
        return float(value)
    except ValueError:
        raise LibertyError(f"{what} is not a number: {value!r}") from None


def _cell(group):
    name = group.args[0] if group.args else ""
    pins, flop = {}, None
    for child in group.groups:
        if child.kind == "pin":
            direction = child.attributes.get("direction")
            if direction not in ("input", "output", "inout"):
                raise LibertyError(f"{name}/{child.args[0]} has no direction")
            capacitance = child.attributes.get("capacitance")
            if direction == "input" and capacitance is None:
                raise LibertyError(f"input {name}/{child.args[0]} has no capacitance")
            pins[child.args[0]] = Pin(
                direction,
                _number(capacitance, f"capacitance of {name}/{child.args[0]}")
                if capacitance is not None else None,
                child.attributes.get("function"))
        elif child.kind == "ff":
            if len(child.args) != 2:
                raise LibertyError(f"ff group of {name} needs two state names")
            for key in ("clocked_on", "next_state"):
                if key not in child.attributes:
                    raise LibertyError(f"ff group of {name} has no {key}")
            flop = Flop(child.args[0], child.args[1], child.attributes["clocked_on"],
                        child.attributes["next_state"], child.attributes.get("clear"),
                        child.attributes.get("preset"))
        elif child.kind in ("latch", "statetable"):
            raise LibertyError(f"{name} holds a {child.kind} group, which is not modelled")
    if not pins:
        raise LibertyError(f"cell {name} has no pins")
    return Cell(name, pins, flop)


def read_cells(path, names):
    """The named cells of a Liberty file, {name: Cell}."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    if not re.search(r"\blibrary\s*\(", text):
        raise LibertyError(f"{path} is not a Liberty library")
    cells = {}
    for name in sorted(set(names)):
        tokens = list(_tokens(_cell_text(text, name)))
        try:
            group, end = _parse_group(tokens, 0)
        except IndexError:
            raise LibertyError(f"cell {name} ends inside a group") from None
        if end != len(tokens):
            raise LibertyError(f"text after the end of cell {name}")
        cells[name] = _cell(group)
    return cells


# -------------------------------------------------------------- functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([()!'*&+|^]))")


def _function_tokens(text):
    position, tokens = 0, []
    while position < len(text):
        if not text[position:].strip():
            break
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unreadable function {text!r}")
        position = match.end()
        name, constant, mark = match.groups()
        tokens.append(("name", name) if name else ("const", constant) if constant else ("mark", mark))
    return tokens


def _wrapped(text):
    """True for a name, a constant or text in one outer pair of parentheses."""
    if not text.startswith("("):
        return "(" not in text and " " not in text
    depth = 0
    for position, character in enumerate(text):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth == 0:
            return position == len(text) - 1
    return False


def verilog_expression(text, names):
    """A Liberty function as a Verilog expression over the given names."""
    tokens = _function_tokens(text)
    if not tokens:
        raise LibertyError("empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() else None
        if token is None:
            raise LibertyError(f"function {text!r} ends early")
        if token == ("mark", "!"):
            result = f"~{primary()}"
        elif token == ("mark", "("):
            inner = either()
            if peek() != ("mark", ")"):
                raise LibertyError(f"function {text!r} has an unclosed parenthesis")
            take()
            result = inner if _wrapped(inner) else f"({inner})"
        elif token[0] == "const":
            result = f"1'b{token[1]}"
        elif token[0] == "name":
            if token[1] not in names:
                raise LibertyError(f"function {text!r} names {token[1]}, which is no pin or state")
            result = token[1]
        else:
            raise LibertyError(f"function {text!r} has {token[1]!r} out of place")
        while peek() == ("mark", "'"):
            take()
            result = f"~{result}"
        return result

    def starts_primary(token):
        return token is not None and (token[0] in ("name", "const") or token[1] in ("!", "("))

    def product():
        terms = [primary()]
        while True:
            if peek() in (("mark", "*"), ("mark", "&")):
                take()
                terms.append(primary())
            elif starts_primary(peek()):
                terms.append(primary())
            else:
                return terms[0] if len(terms) == 1 else "(" + " & ".join(terms) + ")"

    def exclusive():
        terms = [product()]
        while peek() == ("mark", "^"):
            take()
            terms.append(product())
        return terms[0] if len(terms) == 1 else "(" + " ^ ".join(terms) + ")"

    def either():
        terms = [exclusive()]
        while peek() in (("mark", "+"), ("mark", "|")):
            take()
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else "(" + " | ".join(terms) + ")"

    result = either()
    if position != len(tokens):
        raise LibertyError(f"function {text!r} has {tokens[position][1]!r} out of place")
    return result


def literal(text, names):
    """A clock, clear or preset term as (pin, active level)."""
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*", text)
    if not match or match.group(2) not in names:
        raise LibertyError(f"{text!r} is not a single pin or its inverse")
    inverted = bool(match.group(1)) != bool(match.group(3))
    return match.group(2), 0 if inverted else 1
