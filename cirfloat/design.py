import math
import re
from dataclasses import dataclass, field, replace

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str        # nmos or pmos
    d: str
    g: str
    s: str
    b: str
    w: float         # um, total
    l: float         # um
    units: int = 1   # parallel units in the layout, each w/units wide
    group: str = ""  # layout group, one guard ring each

    @property
    def pins(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Cap:
    name: str
    top: str
    bottom: str
    w: float         # um
    l: float         # um
    group: str = ""

    @property
    def pins(self):
        return {"top": self.top, "bottom": self.bottom}


def common_centroid(devices):
    """Whether a group of devices is placed in common centroid: two or more, split into the
    same even number of units."""
    counts = {device.units for device in devices}
    return len(devices) > 1 and len(counts) == 1 and next(iter(counts)) % 2 == 0


@dataclass
class Design:
    cell: str
    kit: str
    ports: list
    devices: list = field(default_factory=list)
    supplies: tuple = ("VDD", "VSS")
    labels: tuple = ()   # inner nets labelled in the layout's top cell for probing
    layout_only: tuple = ()   # ports that reach only guard rings and dummies, which the schematic leaves out
    notes: dict = field(default_factory=dict)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.pins.values())
        return sorted(found)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"{self.cell}: no device named {name!r}")

    def replace_device(self, name, **changes):
        self.devices = [replace(d, **changes) if d.name == name else d for d in self.devices]

    def mos(self):
        return [d for d in self.devices if isinstance(d, Mos)]

    def caps(self):
        return [d for d in self.devices if isinstance(d, Cap)]

    def check(self):
        problems = []
        if not NAME.match(self.cell or ""):
            problems.append(f"cell name {self.cell!r} is not a plain identifier")
        if len(set(self.ports)) != len(self.ports):
            problems.append("a port is listed twice")
        for port in self.ports:
            if not NAME.match(port):
                problems.append(f"port {port!r} is not a plain identifier")
        for supply in self.supplies:
            if supply not in self.ports:
                problems.append(f"supply {supply} is not a port")
        names = [d.name for d in self.devices]
        for name in sorted({n for n in names if names.count(n) > 1}):
            problems.append(f"device {name} is defined twice")
        used = set()
        for device in self.devices:
            if not NAME.match(device.name):
                problems.append(f"device name {device.name!r} is not a plain identifier")
            for pin, net in device.pins.items():
                if not isinstance(net, str) or not NAME.match(net):
                    problems.append(f"{device.name}.{pin} has no valid net ({net!r})")
                else:
                    used.add(net)
            if isinstance(device, Mos):
                if device.kind not in ("nmos", "pmos"):
                    problems.append(f"{device.name}: kind {device.kind!r} is neither nmos nor pmos")
                for key in ("w", "l"):
                    value = getattr(device, key)
                    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                        problems.append(f"{device.name}: {key} = {value!r} is not a positive size")
                if not isinstance(device.units, int) or device.units < 1:
                    problems.append(f"{device.name}: units = {device.units!r} is not a positive count")
                body = "VSS" if device.kind == "nmos" else "VDD"
                if device.b != body:
                    problems.append(f"{device.name}: body on {device.b}, expected {body}")
            elif isinstance(device, Cap):
                for key in ("w", "l"):
                    value = getattr(device, key)
                    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                        problems.append(f"{device.name}: {key} = {value!r} is not a positive size")
            else:
                problems.append(f"{device!r} is not a device")
        for port in self.ports:
            if port not in used and port not in self.layout_only:
                problems.append(f"port {port} reaches no device")
        for port in self.layout_only:
            if port not in self.ports or port in used:
                problems.append(f"{port} is not a port that reaches no device")
        for net in self.labels:
            if net in self.ports or net not in used:
                problems.append(f"label {net!r} is not an inner net")
        for net in sorted(used - set(self.ports)):
            count = sum(list(d.pins.values()).count(net) for d in self.devices)
            if count < 2:
                problems.append(f"net {net} has a single connection")
        if problems:
            raise DesignError(f"{self.cell}: " + "; ".join(problems))
        return self
