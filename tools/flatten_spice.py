"""Flatten one subcircuit of a SPICE file into a single level, naming inner nets INSTANCE_NET."""

import argparse
import sys
from pathlib import Path


class FlattenError(Exception):
    pass


def logical_lines(path, seen=None):
    """Lines of a file and its includes, continuations joined, comments dropped."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        raise FlattenError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise FlattenError(f"no file {path}")
    lines = []
    for raw in path.read_text().split("\n"):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise FlattenError(f"{path}: a continuation with nothing before it")
            lines[-1] += " " + text[1:].strip()
        elif text.lower().startswith(".include"):
            name = text.split(None, 1)[1].strip().strip("'\"")
            lines += logical_lines(path.parent / name, seen)
        else:
            lines.append(text)
    return lines


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt."""
    found, current = {}, None
    for line in lines:
        words = words_of(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise FlattenError(f"subcircuit {words[1]} starts inside {current[0]}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if not current:
                raise FlattenError(".ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise FlattenError(f"subcircuit {current[0]} has no .ends")
    return found


def words_of(line):
    """Whitespace-separated words, keeping quoted expressions (ad='W * 0.29') whole."""
    words, current, quote = [], "", None
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            current += character
            quote = character
        elif character.isspace():
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if quote:
        raise FlattenError(f"unclosed quote in: {line}")
    if current:
        words.append(current)
    return words


def split_device(line):
    """Name, nets, model (or value) and parameters of one element line."""
    words = words_of(line)
    name = words[0]
    rest = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    if name[0].upper() == "X":
        return name, rest[:-1], rest[-1], parameters
    if name[0].upper() in "CRL":
        return name, rest[:2], " ".join(rest[2:]), parameters
    raise FlattenError(f"element {name} is not a subcircuit, capacitor, resistor or inductor")


def flatten(library, top, prefix="", nets=None):
    """Element lines of top with every own subcircuit expanded in place, in netlist order."""
    ports, body = library[top]
    nets = nets or {port: port for port in ports}
    lines = []
    for line in body:
        name, pins, model, parameters = split_device(line)
        mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
        if model in library:
            inner_ports = library[model][0]
            if len(inner_ports) != len(mapped):
                raise FlattenError(f"{name} gives {len(mapped)} nets to {model}, which has {len(inner_ports)} ports")
            if any("=" in word for word in parameters):
                raise FlattenError(f"{name}: parameters on an own subcircuit are not flattened")
            lines += flatten(library, model, f"{prefix}{name}_", dict(zip(inner_ports, mapped)))
        else:
            new_name = name[0] + prefix + name[1:] if prefix else name
            lines.append(" ".join([new_name, *mapped, model, *parameters]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        library = subcircuits(logical_lines(arguments.source))
        if arguments.top not in library:
            raise FlattenError(f"{arguments.source} defines no subcircuit {arguments.top}")
        body = flatten(library, arguments.top)
    except FlattenError as error:
        print(f"flatten_spice: {error}", file=sys.stderr)
        return 1
    ports = library[arguments.top][0]
    text = [f"* {arguments.top}, flattened from {Path(arguments.source).name} by flatten_spice.py",
            f".subckt {arguments.top} {' '.join(ports)}", *body, ".ends", ""]
    Path(arguments.output).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
