"""Netlist reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

# terminals of each kit device the project places
DEVICE_PINS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rppd": ("plus", "minus", "body"),
    "rhigh": ("plus", "minus", "body"),
}

# size parameters that each device must carry
DEVICE_SIZES = {
    "sg13_lv_nmos": ("w", "l", "ng"),
    "sg13_lv_pmos": ("w", "l", "ng"),
    "cap_cmim": ("w", "l"),
    "rppd": ("w", "l"),
    "rhigh": ("w", "l"),
}

# resistors are drawn straight, with b=0 written out
STRAIGHT = ("rppd", "rhigh")

# pins of a core in a testbench, with or without the buffered clock OUT
PLAIN_PINS = ("XI", "XO", "EN", "VDD1", "VDD", "VSS")
BUFFERED_PINS = ("XI", "XO", "OUT", "EN", "VDD1", "VDD", "VSS")
CORE_PIN_SETS = (PLAIN_PINS, BUFFERED_PINS)

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict
    line: int

    @property
    def w_um(self):
        return round(self.params["w"] * 1e6, 4)

    @property
    def l_um(self):
        return round(self.params["l"] * 1e6, 4)

    @property
    def fingers(self):
        return int(self.params.get("ng", 1))


@dataclass
class Subcircuit:
    name: str
    pins: list
    devices: dict = field(default_factory=dict)
    path: str = ""
    line: int = 0

    def device(self, name):
        if name not in self.devices:
            raise NetlistError(f"{self.path}:{self.line}: subcircuit {self.name} has no device {name}")
        return self.devices[name]


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(text, where="netlist"):
    """Yield (first line number, joined text) with continuations and comments handled."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{where}:{number}: continuation with nothing before it")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def parse_device(words, where, number):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if not positional:
        raise NetlistError(f"{where}:{number}: device {name} has no model")
    model = positional[-1]
    nets = positional[:-1]

    # check the model and its pin count
    if model not in DEVICE_PINS:
        raise NetlistError(f"{where}:{number}: unknown device {model} in {name}")
    pins = DEVICE_PINS[model]
    if len(nets) != len(pins):
        raise NetlistError(f"{where}:{number}: {name} has {len(nets)} nets, {model} needs {len(pins)}")

    # read sizes
    params, written = {}, {}
    for setting in settings:
        key, _, value = setting.partition("=")
        key = key.lower()
        try:
            params[key] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{where}:{number}: cannot read {key}={value} in {name}") from None
        written[key] = value
    for key in DEVICE_SIZES[model]:
        if key not in params:
            raise NetlistError(f"{where}:{number}: {name} has no {key}")
        if params[key] <= 0:
            raise NetlistError(f"{where}:{number}: {name} has {key}={written[key]}, not positive")
    if model in STRAIGHT:
        if "b" not in params:
            raise NetlistError(f"{where}:{number}: {name} has no b")
        if params["b"] != 0:
            raise NetlistError(f"{where}:{number}: {name} has b={written['b']}, but resistors are drawn without bends")
    if "ng" in params and params["ng"] != int(params["ng"]):
        raise NetlistError(f"{where}:{number}: {name} has ng={written['ng']}, a fractional finger count")

    # repeated instances stand in for m, which ngspice can drop
    if params.get("m", 1) != 1:
        raise NetlistError(f"{where}:{number}: {name} has m={params['m']:g}; repeat the instance instead")
    return Device(name, model, dict(zip(pins, nets)), params, number)


def read_subcircuit(path, name):
    """Read subcircuit `name` from a SPICE file and return its kit devices."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    where = str(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{where}: not a text netlist") from None
    found = None
    for number, line in logical_lines(text, where):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}:{number}: .subckt without a name")
            if words[1] == name:
                found = Subcircuit(name, [word for word in words[2:] if "=" not in word], path=where, line=number)
            continue
        if found is None:
            continue
        if keyword == ".ends":
            return found
        if keyword.startswith("."):
            raise NetlistError(f"{where}:{number}: unexpected {words[0]} inside {name}")
        if keyword[0] != "x":
            raise NetlistError(f"{where}:{number}: {words[0]} is not a subcircuit instance of a kit device")
        device = parse_device(words, where, number)
        if device.name in found.devices:
            raise NetlistError(f"{where}:{number}: {device.name} is placed twice")
        found.devices[device.name] = device
    if found is None:
        raise NetlistError(f"{where}: no subcircuit {name}")
    raise NetlistError(f"{where}:{found.line}: subcircuit {name} has no .ends")


def pin_sets_text(allowed):
    """The allowed pin sets in words, each named by what it adds to the first."""
    base, *others = allowed
    additions = [" ".join(pin for pin in pin_set if pin not in base) for pin_set in others]
    if not additions:
        return " ".join(base)
    if len(additions) == 1:
        return f"{' '.join(base)} with or without {additions[0]}"
    return (f"{' '.join(base)} alone, " + ", ".join(f"with {pins}" for pins in additions[:-1]) +
            f" or with {additions[-1]}")


def pin_problems(pins, allowed):
    """Differences of a pin list from the allowed set nearest to it, in words."""
    nearest = min(allowed, key=lambda pin_set: (len(set(pin_set) ^ set(pins)), len(set(pins) - set(pin_set))))
    known = {pin for pin_set in allowed for pin in pin_set}
    problems = [f"no {pin}" for pin in nearest if pin not in pins]
    for pin in dict.fromkeys(pins):
        if pins.count(pin) > 1:
            problems.append(f"{pin} given {pins.count(pin)} times")
        elif pin not in known:
            problems.append(f"an unknown pin {pin}")
        elif pin not in nearest:
            problems.append(f"an extra {pin}")
    return problems


def bench_nets(path, subckt, allowed=CORE_PIN_SETS):
    """Testbench nets of a core in the order of its own pins.

    VSS goes to node 0 and every other pin to a net of its own name, in capitals. The pins must be one of
    the allowed sets in any order, or the core is refused with its differences from the nearest set.
    """
    core = read_subcircuit(path, subckt)
    pins = [pin.upper() for pin in core.pins]
    if not any(sorted(pins) == sorted(pin_set) for pin_set in allowed):
        problems = ", ".join(pin_problems(pins, allowed))
        raise NetlistError(f"{path}: {subckt} has pins {' '.join(core.pins)} ({problems}), but a testbench "
                           f"takes {pin_sets_text(allowed)}")
    return ["0" if pin == "VSS" else pin for pin in pins]
