import re
from dataclasses import dataclass, field

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$")


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text, known=None):
    subckts = dict(known or {})
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, text_value = word.split("=", 1)
                    params[key.lower()] = value(text_value)
            if len(positional) < 2:
                raise ValueError(f"instance with no model: {line}")
            current.instances.append(Instance(words[0], positional[:-1], positional[-1], params))
        else:
            raise ValueError(f"line not understood in {current.name}: {line}")
    if current is not None:
        raise ValueError(f"{current.name} has no .ends")
    return subckts


def read(paths):
    subckts = {}
    for path in paths:
        with open(path) as handle:
            subckts = parse(handle.read(), subckts)
    return subckts
