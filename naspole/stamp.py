"""Writes the device sizes of the sizes file into the xschem schematics."""

import math
import os
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

KIT_LIBRARY = "sg13g2_pr"

# Sized attributes of each kit symbol we stamp, in the order they are written.
KINDS = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "sg13_hv_nmos": ("w", "l", "ng"),
    "sg13_hv_pmos": ("w", "l", "ng"),
    "rppd": ("w", "l", "b"),
    "rhigh": ("w", "l", "b"),
    "cap_cmim": ("w", "l"),
}
LENGTHS = ("w", "l")
# Keys that only the layout reads: a MOS device drawn as this many equal units.
LAYOUT_KEYS = ("units",)
RECORD_TABLES = ("choices", "predictions")
# The schematics that each block's record sizes. The comparator has its own instance of the OTA's
# bias cell, whose sizes the OTA's record holds.
BLOCKS = {
    "miller_ota": ("miller_ota.sch", "beta_bias.sch"),
    "brownout_comp": ("brownout_comp.sch",),
}


class StampError(Exception):
    """A sizes file or schematic that cannot be stamped."""


@dataclass
class Attribute:
    value: str
    start: int
    end: int


@dataclass
class Instance:
    path: Path
    symbol: str
    name: str
    attributes: dict

    @property
    def kit_symbol(self):
        library, _, file_name = self.symbol.rpartition("/")
        stem = file_name.removesuffix(".sym")
        if library == KIT_LIBRARY:
            return stem
        return None


def stamp(sizes_path, schematic_dir, block=None):
    """Stamps the block's schematics in schematic_dir and returns the files it changed. The block is
    the one the sizes file is named after unless given."""
    block = block or Path(sizes_path).stem
    if block not in BLOCKS:
        raise StampError(f"{sizes_path}: no block is named {block}")
    sizes = read_sizes(Path(sizes_path))
    texts = read_schematics(Path(schematic_dir), BLOCKS[block])
    stamped = apply_sizes(sizes, texts, Path(sizes_path))
    changed = [path for path, text in stamped.items() if text != texts[path]]
    for path in changed:
        write_file(path, stamped[path])
    return changed


def read_sizes(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise StampError(f"{path}: sizes file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise StampError(f"{path}: not valid TOML ({error})") from None
    except UnicodeDecodeError as error:
        raise StampError(f"{path}: not valid TOML ({error})") from None
    # A generated record also holds the search's choices and its predictions, which are no devices.
    for name in RECORD_TABLES:
        if name in data and not isinstance(data.pop(name), dict):
            raise StampError(f"{path}: {name} is not a table")
    if not data:
        raise StampError(f"{path}: no devices")
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise StampError(f"{path}: {name} is not a device table")
        model = entry.get("model")
        if not isinstance(model, str):
            raise StampError(f"{path}: device {name} lacks a model name")
        if model not in KINDS:
            raise StampError(f"{path}: device {name} has unknown model {model!r}")
        keys = KINDS[model]
        for key in keys:
            if key not in entry:
                raise StampError(f"{path}: device {name} lacks key {key!r}")
            check_size(path, name, key, entry[key])
        layout_keys = LAYOUT_KEYS if "ng" in keys else ()
        extra = sorted(set(entry) - set(keys) - set(layout_keys) - {"model"})
        if extra:
            raise StampError(f"{path}: device {name} has unknown keys {', '.join(extra)}")
        if "units" in entry:
            units = entry["units"]
            if isinstance(units, bool) or not isinstance(units, int) or units < 1 or entry["ng"] % units:
                raise StampError(f"{path}: device {name} key 'units' must be a whole divisor of ng, not {units!r}")
    return data


def check_size(path, name, key, value):
    where = f"{path}: device {name} key {key!r}"
    if key in LENGTHS:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StampError(f"{where} is not a number: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise StampError(f"{where} must be a positive finite number, not {value!r}")
    elif key == "ng":
        if isinstance(value, bool) or not isinstance(value, int):
            raise StampError(f"{where} must be an integer, not {value!r}")
        if value < 1:
            raise StampError(f"{where} must be at least 1, not {value!r}")
    elif key == "b":
        if isinstance(value, bool) or not isinstance(value, int):
            raise StampError(f"{where} must be an integer, not {value!r}")
        if value < 0:
            raise StampError(f"{where} must not be negative, not {value!r}")


def read_schematics(directory, names):
    if not directory.is_dir():
        raise StampError(f"{directory}: schematic folder not found")
    texts = {}
    for path in (directory / name for name in names):
        if not path.is_file():
            raise StampError(f"{path}: schematic not found")
        try:
            with open(path, encoding="utf-8", newline="") as handle:
                texts[path] = handle.read()
        except UnicodeDecodeError as error:
            raise StampError(f"{path}: not a text schematic ({error})") from None
    return texts


def apply_sizes(sizes, texts, sizes_path):
    """Returns the stamped text of every schematic, raising StampError on any mismatch."""
    instances = {}
    for path, text in texts.items():
        for instance in parse_instances(path, text):
            if instance.kit_symbol is None:
                continue
            if instance.kit_symbol not in KINDS:
                raise StampError(
                    f"{path}: instance {instance.name} uses {instance.symbol}, which the stamp does not size"
                )
            if instance.name in instances:
                first = instances[instance.name].path
                raise StampError(f"{path}: instance name {instance.name} is also used in {first}")
            instances[instance.name] = instance

    for name in sizes:
        if name not in instances:
            raise StampError(f"{sizes_path}: device {name} is not a kit device instance in any schematic")
    edits = {path: [] for path in texts}
    for name, instance in instances.items():
        if name not in sizes:
            raise StampError(f"{instance.path}: instance {name} ({instance.kit_symbol}) has no entry in {sizes_path}")
        entry = sizes[name]
        if entry["model"] != instance.kit_symbol:
            raise StampError(
                f"{sizes_path}: device {name} has model {entry['model']}, "
                f"but its instance in {instance.path} uses {instance.symbol}"
            )
        own_model = instance.attributes.get("model")
        if own_model is not None and unquote(own_model.value) != instance.kit_symbol:
            raise StampError(
                f"{instance.path}: instance {name} has model={own_model.value} on symbol {instance.symbol}"
            )
        for key in KINDS[instance.kit_symbol]:
            attribute = instance.attributes.get(key)
            if attribute is None:
                raise StampError(f"{instance.path}: instance {name} has no {key} attribute")
            edits[instance.path].append((attribute, format_size(key, entry[key])))

    stamped = {}
    for path, text in texts.items():
        for attribute, value in sorted(edits[path], key=lambda edit: edit[0].start, reverse=True):
            text = text[: attribute.start] + value + text[attribute.end :]
        stamped[path] = text
    return stamped


def format_size(key, value):
    if key in LENGTHS:
        digits = format(Decimal(repr(value)).normalize(), "f")
        return f"{digits}u"
    return str(value)


def unquote(value):
    if len(value) >= 2 and value[0] == value[-1] == '"':
        return value[1:-1]
    return value


def parse_instances(path, text):
    """Yields the component instances of an xschem schematic with the spans of their attributes."""
    position = 0
    at_line_start = True
    while position < len(text):
        char = text[position]
        if char == "{":
            position = block_end(path, text, position)
            at_line_start = False
            continue
        if char == "\n":
            at_line_start = True
            position += 1
            continue
        if at_line_start and char == "C" and text.startswith("C {", position):
            symbol_start = position + 2
            symbol_end = block_end(path, text, symbol_start)
            symbol = text[symbol_start + 1 : symbol_end - 1]
            props_start = text.find("{", symbol_end)
            line_end = text.find("\n", symbol_end)
            if props_start < 0 or (0 <= line_end < props_start):
                raise StampError(f"{path}: component {symbol} has no attribute block")
            props_end = block_end(path, text, props_start)
            attributes = parse_attributes(text, props_start + 1, props_end - 1)
            name = attributes.get("name")
            if name is None:
                raise StampError(f"{path}: component {symbol} has no name")
            yield Instance(path, symbol, unquote(name.value), attributes)
            position = props_end
            at_line_start = False
            continue
        if not char.isspace():
            at_line_start = False
        position += 1


def block_end(path, text, start):
    """Returns the index just past the brace block opening at start, honouring backslash escapes."""
    depth = 0
    position = start
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    line = text.count("\n", 0, start) + 1
    raise StampError(f"{path}: unclosed brace opened on line {line}")


def parse_attributes(text, start, end):
    attributes = {}
    position = start
    while position < end:
        if text[position].isspace():
            position += 1
            continue
        key_start = position
        while position < end and text[position] != "=" and not text[position].isspace():
            position += 1
        key = text[key_start:position]
        if position >= end or text[position] != "=":
            continue
        position += 1
        value_start = position
        if position < end and text[position] == '"':
            position += 1
            while position < end and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
            position = min(position + 1, end)
        else:
            while position < end and not text[position].isspace():
                position += 2 if text[position] == "\\" else 1
            position = min(position, end)
        attributes[key] = Attribute(text[value_start:position], value_start, position)
    return attributes


def write_file(path, text):
    temporary = path.with_name(path.name + ".stamp")
    with open(temporary, "w", encoding="utf-8", newline="") as handle:
        handle.write(text)
    os.replace(temporary, path)
