"""Maps the core's matched devices to their roles by the nets they touch, so that fingers and renumbering do not matter."""

import dataclasses
import re

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ROLES = ("pair_inp", "pair_inn", "load_diode", "load_out")


class RoleError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    multiplier: float = 1.0

    @property
    def area(self):
        return self.width * self.length * self.multiplier


def number(text):
    match = NUMBER.match(text.strip().strip("{}'\""))
    if not match or match[2].lower() not in SCALE:
        raise RoleError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2].lower()]


def net(node):
    """A node's net in lower case. An RC extraction names the pieces of a net NET__1, NET__2 and so on."""
    return node.lower().split("__")[0]


def across(device, node):
    """The diffusion of a device opposite node, or None. An extraction may write either diffusion first."""
    if device.drain == node:
        return device.source
    if device.source == node:
        return device.drain
    return None


def subcircuits(text):
    """{name in lower case: (ports, [lines])} of a SPICE netlist, with continuations joined and comments dropped."""
    joined = []
    for raw in text.split("\n"):
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    found, current = {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise RoleError(f"a .subckt line names no subcircuit: {line!r}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = words[1].lower()
            found[current] = (ports, [])
        elif head == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def devices(lines):
    """The kit MOS devices among a subcircuit's lines."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower() if nodes else ""
        if not re.search(r"[np]fet_", model):
            continue
        if len(nodes) < 5:
            raise RoleError(f"the device {words[0]} has fewer than four nodes: {line!r}")
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if "w" not in settings or "l" not in settings:
            raise RoleError(f"the device {words[0]} gives no w or l: {line!r}")
        drain, gate, source, body = (net(node) for node in nodes[:4])
        multiplier = number(settings.get("m", "1")) * number(settings.get("mult", "1"))
        found.append(Device(words[0].lower(), model.split("__")[-1], drain, gate, source, body,
                            number(settings["w"]), number(settings["l"]), multiplier))
    return found


def roles(text, cell="core"):
    """{role: [devices]} of the input pair and the load mirror of the named cell."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise RoleError(f"the netlist defines no subcircuit {cell}")
    ports, lines = cells[cell.lower()]
    for port in ("inp", "inn", "out"):
        if port not in ports:
            raise RoleError(f"the subcircuit {cell} has no port {port.upper()}")
    every = [device for device in devices(lines) if device.drain != device.source]

    # INPUT PAIR
    pair = [device for device in every if device.model.startswith("nfet_")]
    found = {"pair_inn": [device for device in pair if device.gate == "inn" and across(device, "out")]}
    tails = {across(device, "out") for device in found["pair_inn"]}
    if len(tails) > 1:
        raise RoleError(f"the devices gated by INN join OUT to several nets: {sorted(tails)}")
    tail = tails.pop() if tails else None
    found["pair_inp"] = [device for device in pair if device.gate == "inp" and (tail is None or across(device, tail))]
    diodes = {across(device, tail) if tail else device.drain for device in found["pair_inp"]}
    if len(diodes) > 1:
        raise RoleError(f"the devices gated by INP drain onto several nets: {sorted(diodes)}")
    diode = diodes.pop() if diodes else None
    if diode == "out":
        raise RoleError("the devices gated by INP drain onto OUT, so the core has no diode node")

    # LOAD MIRROR
    loads = [device for device in every if device.model.startswith("pfet_") and diode and device.gate == diode]
    found["load_diode"] = [device for device in loads if across(device, diode) and not across(device, "out")]
    found["load_out"] = [device for device in loads if across(device, "out") and not across(device, diode)]
    if missing := [role for role in ROLES if not found[role]]:
        raise RoleError(f"no device of {cell} takes the role {', '.join(missing)}")
    return found


def area_average(values, members):
    """The area-weighted mean of a quantity over a role's fingers: values maps device names to numbers."""
    total = sum(device.area for device in members)
    if total <= 0:
        raise RoleError("a role with no gate area has no average")
    try:
        return sum(values[device.name] * device.area for device in members) / total
    except KeyError as error:
        raise RoleError(f"no value was read for the device {error.args[0]}") from None
