"""The pins of the OTA as each view gives them, read strictly, and the rules that hold the views to one another."""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

SYMBOL_DIRECTIONS = ("in", "out", "inout")
SCHEMATIC_DIRECTIONS = {"ipin": "in", "opin": "out", "iopin": "inout"}
LEF_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
LEF_USES = {"vdd": "POWER", "vss": "GROUND"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PinError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None


def lef_direction(direction):
    return LEF_DIRECTIONS[direction]


def lef_use(name):
    return LEF_USES.get(name, "SIGNAL")


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise PinError(f"{path} is missing")
    return path.read_text()


def _attributes(path, number, body):
    """The key=value pairs of an xschem attribute block, with quoted values unquoted."""
    found = {}
    rest = body.strip()
    while rest:
        match = re.match(r'([A-Za-z_]\w*)=("(?:[^"\\]|\\.)*"|[^\s"]+)\s*', rest)
        if not match:
            raise PinError(f"{path}:{number}: can't read the attributes {body.strip()!r}")
        key, value = match.groups()
        found[key] = value[1:-1] if value.startswith('"') else value
        rest = rest[match.end():]
    return found


def _objects(path, text, opening, shape):
    """Each xschem object whose first line starts with opening, as (line number, match of shape, attributes).
    The attribute block may run over several lines, as xschem allows."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not re.match(opening, line):
            continue
        number = index + 1
        joined, end = line, index
        while joined.count("{") > joined.count("}") and end + 1 < len(lines):
            end += 1
            joined += "\n" + lines[end]
        match = re.fullmatch(shape + r"\s*\{([^{}]*)\}\s*", joined, re.DOTALL)
        if not match:
            raise PinError(f"{path}:{number}: can't read {line.strip()!r}")
        found.append((number, match, _attributes(path, number, match.group(match.lastindex))))
    return found


def symbol_pins(path):
    """The B 5 pin boxes of an xschem symbol in file order, each with its name and dir."""
    text = _text(path)
    pins = []
    for number, _, attributes in _objects(path, text, r"B\s+5(\s|$)", rf"B\s+5(?:\s+{NUMBER}){{4}}"):
        name, direction = attributes.get("name"), attributes.get("dir")
        if not name or direction not in SYMBOL_DIRECTIONS:
            raise PinError(f"{path}:{number}: a pin box needs a name and a dir of in, out or inout")
        pins.append(Pin(name, direction))
    if not pins:
        raise PinError(f"{path} has no B 5 pin box")
    return pins


def schematic_pins(path):
    """The ipin, opin and iopin instances of an xschem schematic in file order, each with its lab."""
    text = _text(path)
    kinds = "|".join(SCHEMATIC_DIRECTIONS)
    opening = rf"C\s+\{{(?:[^}}]*/)?({kinds})\.sym\}}"
    shape = rf"C\s+\{{(?:[^}}]*/)?({kinds})\.sym\}}(?:\s+{NUMBER}){{4}}"
    pins = []
    for number, match, attributes in _objects(path, text, opening, shape):
        if not attributes.get("lab"):
            raise PinError(f"{path}:{number}: the pin instance has no lab")
        pins.append(Pin(attributes["lab"], SCHEMATIC_DIRECTIONS[match.group(1)]))
    if not pins:
        raise PinError(f"{path} has no ipin, opin or iopin instance")
    return pins


def netlist_ports(path, subckt="miller_ota"):
    """The ports of one .subckt line of a SPICE netlist, with its + continuations."""
    text = _text(path)
    statements, numbers = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not statements:
                raise PinError(f"{path}:{number}: a continuation line with nothing before it")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
            numbers.append(number)
    found = []
    for number, statement in zip(numbers, statements):
        words = statement.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise PinError(f"{path}:{number}: a .subckt line without a name")
        if words[1] != subckt:
            continue
        ports = [word for word in words[2:] if "=" not in word]
        if not ports or any(not re.fullmatch(r"[\w\[\]<>.:#!-]+", port) for port in ports):
            raise PinError(f"{path}:{number}: can't read the ports of {statement.strip()!r}")
        found.append(ports)
    if not found:
        raise PinError(f"{path} has no .subckt {subckt}")
    if len(found) > 1:
        raise PinError(f"{path} has {len(found)} .subckt {subckt} lines")
    return found[0]


def config_ports(path, cell="miller_ota"):
    """The ports string of one [[cell]] of a signoff configuration."""
    try:
        table = tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PinError(f"{path}: {error}") from None
    cells = [entry for entry in table.get("cell", []) if isinstance(entry, dict) and entry.get("name") == cell]
    if len(cells) != 1:
        raise PinError(f"{path} has {len(cells)} [[cell]] blocks named {cell}, not one")
    ports = cells[0].get("ports")
    if ports is None:
        raise PinError(f"{path}: the [[cell]] {cell} has no ports")
    if not isinstance(ports, str) or not ports.split():
        raise PinError(f"{path}: the ports of the [[cell]] {cell} are not a list of names in a string")
    return ports.split()


LEF_PIN_STATEMENTS = {"SHAPE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "TAPERRULE",
                      "PROPERTY"}
LEF_PORT_STATEMENTS = {"CLASS", "LAYER", "RECT", "POLYGON", "PATH", "VIA", "WIDTH", "DESIGNRULEWIDTH", "SPACING"}
LEF_PIN_DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
LEF_PIN_USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}


def _lef_statements(path, text):
    """The statements of a LEF file as (line number, words), each ended by ; or by a block keyword."""
    statements, words, start = [], [], None
    for number, line in enumerate(text.splitlines(), start=1):
        for word in re.findall(r'"[^"]*"|[^\s;]+|;', line.split("#", 1)[0]):
            if start is None:
                start = number
            if word == ";":
                if not words:
                    raise PinError(f"{path}:{number}: a ; without a statement")
                statements.append((start, words))
                words, start = [], None
                continue
            words.append(word)
            if words[0] in ("MACRO", "PIN", "END") and len(words) == 2 or words == ["PORT"] or words == ["OBS"]:
                statements.append((start, words))
                words, start = [], None
        if words and words[0] == "END" and len(words) == 1:
            statements.append((start, words))
            words, start = [], None
    if words:
        raise PinError(f"{path}:{start}: the statement {' '.join(words)!r} has no end")
    return statements


def lef_pins(path, macro="miller_ota"):
    """The PIN blocks of one MACRO in file order, each with its DIRECTION and USE."""
    text = _text(path)
    pins, inside, pin, port = [], False, None, False
    for number, words in _lef_statements(path, text):
        keyword = words[0]
        if not inside:
            inside = words == ["MACRO", macro]
            continue
        if port:
            if words == ["END"]:
                port = False
            elif keyword not in LEF_PORT_STATEMENTS or not _lef_shape_reads(words):
                raise PinError(f"{path}:{number}: can't read {' '.join(words)!r} in the port of {pin.name}")
        elif pin is not None:
            if words == ["PORT"]:
                port = True
            elif keyword == "END":
                if words[1:] != [pin.name]:
                    raise PinError(f"{path}:{number}: PIN {pin.name} ends as {' '.join(words)!r}")
                pins.append(pin)
                pin = None
            elif keyword == "DIRECTION" and (len(words) == 2 and words[1] in LEF_PIN_DIRECTIONS
                                             or words[1:] == ["OUTPUT", "TRISTATE"]):
                pin = Pin(pin.name, words[1], pin.use)
            elif keyword == "USE" and len(words) == 2 and words[1] in LEF_PIN_USES:
                pin = Pin(pin.name, pin.direction, words[1])
            elif keyword not in LEF_PIN_STATEMENTS and not keyword.startswith("ANTENNA"):
                raise PinError(f"{path}:{number}: can't read {' '.join(words)!r} in PIN {pin.name}")
        elif keyword == "PIN":
            if len(words) != 2:
                raise PinError(f"{path}:{number}: can't read {' '.join(words)!r}")
            pin = Pin(words[1])
        elif keyword == "END" and words[1:] == [macro]:
            break
        elif keyword == "MACRO" or keyword == "END" and len(words) == 2 and words[1] != macro:
            raise PinError(f"{path}:{number}: MACRO {macro} is not closed before {' '.join(words)!r}")
    else:
        raise PinError(f"{path}: MACRO {macro} has no END {macro}" if inside else f"{path} has no MACRO {macro}")
    if not pins:
        raise PinError(f"{path}: MACRO {macro} has no PIN")
    return pins


def _lef_shape_reads(words):
    keyword, values = words[0], words[1:]
    if keyword == "LAYER":
        return len(values) >= 1
    if keyword in ("RECT", "POLYGON", "PATH"):
        if values[:1] == ["MASK"]:
            values = values[2:]
        if not all(re.fullmatch(NUMBER, value) for value in values):
            return False
        return len(values) == 4 if keyword == "RECT" else len(values) >= 4 and len(values) % 2 == 0
    return True


def disagreements(views):
    """Where the pin lists of the views part from the first view's list, in names or in order."""
    (reference, names), *others = views.items()
    found = []
    for view, other in others:
        missing = [name for name in names if name not in other]
        extra = [name for name in other if name not in names]
        if missing:
            found.append(f"{view} lacks {', '.join(missing)} of {reference}")
        if extra:
            found.append(f"{view} has {', '.join(extra)}, which {reference} lacks")
        if not missing and not extra and other != names:
            found.append(f"{view} orders the pins {' '.join(other)}, {reference} {' '.join(names)}")
        repeated = sorted({name for name in other if other.count(name) > 1})
        if repeated:
            found.append(f"{view} names {', '.join(repeated)} more than once")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        found.append(f"{reference} names {', '.join(repeated)} more than once")
    return found


def lef_disagreements(lef, symbol):
    """Where each LEF pin's DIRECTION and USE part from what its symbol pin gives."""
    directions = {pin.name: pin.direction for pin in symbol}
    found = []
    for pin in lef:
        if pin.name not in directions:
            continue
        direction = lef_direction(directions[pin.name])
        if pin.direction != direction:
            found.append(f"LEF pin {pin.name} is {pin.direction or 'without DIRECTION'}, the symbol gives {direction}")
        if pin.use != lef_use(pin.name):
            found.append(f"LEF pin {pin.name} has USE {pin.use or 'missing'}, not {lef_use(pin.name)}")
    return found
