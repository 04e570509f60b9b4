import re

KIT_PREFIX = "sky130_fd_pr__"
PARAMETER = re.compile(r"""([A-Za-z_]\w*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}=]+)""")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def split_instance(line):
    """Name, nodes and model of an X line, and its parameters."""
    first = re.search(r"\s[A-Za-z_]\w*\s*=", line)
    head, text = (line[:first.start()], line[first.start():].strip()) if first else (line, "")
    words = head.split()
    if len(words) < 3:
        raise NetlistError(f"instance without nodes or model: {line}")
    parameters = {}
    position = 0
    while position < len(text):
        match = PARAMETER.match(text, position)
        if not match:
            raise NetlistError(f"unreadable parameters {text[position:]!r} in: {line}")
        name = match.group(1).lower()
        if name in parameters:
            raise NetlistError(f"parameter {name} given twice in: {line}")
        parameters[name] = match.group(2).strip("'\"{}")
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return words[0], words[1:-1], words[-1], parameters


def kit_instances(text):
    for number, line in logical_lines(text):
        if line[0] in "Xx" and KIT_PREFIX in line:
            name, nodes, model, parameters = split_instance(line)
            if not model.startswith(KIT_PREFIX):
                raise NetlistError(f"line {number}: kit model not in the model place: {line}")
            yield number, name, nodes, model, parameters


def mult_problems(text):
    """Kit devices whose mult is missing or differs from m, as messages."""
    problems = []
    found = 0
    for number, name, _, model, parameters in kit_instances(text):
        found += 1
        mult = parameters.get("mult")
        m = parameters.get("m")
        if mult is None:
            problems.append(f"line {number}: {name} ({model}) has no mult")
        elif m is None:
            problems.append(f"line {number}: {name} ({model}) has mult={mult} and no m")
        elif _value(mult, number) != _value(m, number):
            problems.append(f"line {number}: {name} ({model}) has mult={mult} but m={m}")
    if not found:
        raise NetlistError("no kit device in the netlist")
    return problems


def _value(text, number):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"line {number}: m or mult {text!r} is not a number") from None
