import re
from dataclasses import dataclass, field
from pathlib import Path

# Devices of the kit, which no file of ours defines
KIT_PREFIXES = ("sky130_fd_pr__",)

SCALE = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
    "mil": 25.4e-6,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)")
NAME = re.compile(r"[a-z0-9_][a-z0-9_.#\[\]<>:/+-]*")
ELEMENTS = ("x", "m")


@dataclass
class Instance:
    name: str
    nodes: list
    target: str
    params: dict = field(default_factory=dict)
    m: int = 1
    line: int = 0


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    line: int = 0

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(name)


def is_kit_device(name):
    return name.startswith(KIT_PREFIXES)


def value(text):
    """A SPICE number with an optional scale factor. Unit letters after it are refused."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    number, suffix = match.groups()
    if suffix and suffix not in SCALE:
        raise ValueError(f"{text!r} has an unknown unit suffix {suffix!r}")
    return float(number) * SCALE.get(suffix, 1.0)


# LINES

def _strip_comment(text):
    # ngspice ends a line at ';', and at '$' or '//' that follow a blank.
    cut = len(text)
    for pattern in (r";", r"(?:^|\s)\$", r"(?:^|\s)//"):
        match = re.search(pattern, text)
        if match:
            cut = min(cut, match.start())
    return text[:cut]


def _logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = _strip_comment(stripped).strip().lower()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation line with no line to continue")
            lines[-1][1] = lines[-1][1] + " " + body[1:]
            continue
        if body:
            lines.append([number, body])
    return [(number, body) for number, body in lines]


def _tokens(body):
    return re.sub(r"\s*=\s*", "=", body).split()


# READER

def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}:0: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}:0: cannot read the netlist ({error})") from None
    return parse(text, path)


def parse(text, path="netlist"):
    subcircuits = []
    names = {}
    current = None
    for number, body in _logical_lines(path, text):
        def fail(message):
            raise ValueError(f"{path}:{number}: {message}")

        tokens = _tokens(body)
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                fail(f"subcircuit {tokens[1] if len(tokens) > 1 else ''} opens inside {current.name}")
            if len(tokens) < 2:
                fail(".subckt has no name")
            name = tokens[1]
            ports = tokens[2:]
            if "params:" in ports or any("=" in port for port in ports):
                fail(f"subcircuit {name} has parameters, which we do not read")
            for token in [name] + ports:
                if not NAME.fullmatch(token):
                    fail(f"{token!r} is not a name")
            if len(set(ports)) != len(ports):
                fail(f"subcircuit {name} repeats a port")
            if name in names:
                fail(f"subcircuit {name} is defined twice (first on line {names[name].line})")
            current = Subcircuit(name, ports, [], number)
            names[name] = current
        elif keyword == ".ends":
            if current is None:
                fail(".ends without a subcircuit")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                fail(f".ends does not close {current.name}")
            subcircuits.append(current)
            current = None
        elif keyword == ".end":
            if len(tokens) > 1:
                fail("garbled .end line")
            break
        elif keyword.startswith("."):
            fail(f"unsupported control line {keyword}")
        elif keyword[0] in ELEMENTS:
            if current is None:
                fail(f"instance {keyword} lies outside any subcircuit")
            current.instances.append(_instance(tokens, number, current, fail))
        else:
            fail(f"unsupported or garbled line starting {keyword!r}")
    if current is not None:
        raise ValueError(f"{path}:{current.line}: subcircuit {current.name} has no .ends")

    # Targets
    for subcircuit in subcircuits:
        for instance in subcircuit.instances:
            where = f"{path}:{instance.line}"
            if instance.target in names:
                ports = names[instance.target].ports
                if len(instance.nodes) != len(ports):
                    raise ValueError(f"{where}: {instance.name} gives {len(instance.nodes)} nodes to "
                                     f"{instance.target}, which has {len(ports)} ports")
            elif not is_kit_device(instance.target):
                raise ValueError(f"{where}: {instance.name} is an instance of undefined subcircuit "
                                 f"{instance.target}")
    return subcircuits


def _instance(tokens, number, current, fail):
    name = tokens[0]
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not NAME.fullmatch(key) or not text:
                fail(f"garbled parameter {token!r} on {name}")
            if key in params:
                fail(f"{name} sets {key} twice")
            try:
                params[key] = value(text)
            except ValueError as error:
                fail(f"{name} {key}: {error}")
        elif params:
            fail(f"{name} has {token!r} after its parameters")
        else:
            if not NAME.fullmatch(token):
                fail(f"{token!r} on {name} is not a name")
            positional.append(token)
    if not NAME.fullmatch(name) or len(positional) < 2:
        fail(f"garbled instance line {' '.join(tokens)!r}")
    if any(other.name == name for other in current.instances):
        fail(f"instance {name} appears twice in {current.name}")
    m = params.pop("m", 1.0)
    if m != int(m) or m < 1:
        fail(f"{name} m = {m:g} is not a whole number of at least 1")
    return Instance(name, positional[:-1], positional[-1], params, int(m), number)
