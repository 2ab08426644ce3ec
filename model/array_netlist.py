"""The array's structure as the sign-off simulates it: unit capacitors, top-side switches and the flat body."""
import re
from dataclasses import dataclass, field

UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SWITCH_MODELS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
GROUND = "vssa"
PLATE = re.compile(r"^b(\d+)$")
GATES = ["rst_b", "nrst_b", "stm_b", "sts_b"] + [f"jm{k}_b" for k in range(2, 8)] + [f"js{k}_b" for k in range(2, 7)]


class NetlistError(Exception):
    pass


@dataclass
class ArrayNetlist:
    ports: list
    body: list
    units: dict = field(default_factory=dict)      # (top net, plate net) -> unit capacitors
    switches: dict = field(default_factory=dict)   # gate net -> set of (net, net) it joins
    unit_size: tuple = None                        # (w, l) of the units, all alike

    @property
    def plates(self):
        found = {plate for _, plate in self.units if PLATE.match(plate)}
        return sorted(found, key=lambda net: int(PLATE.match(net).group(1)))

    @property
    def tops(self):
        """Every net that holds the top plate of a unit, and the join node top."""
        found = sorted({top for top, _ in self.units if top != GROUND})
        if "top" not in found:
            found.append("top")
        return found

    def joined_by(self, gate):
        pairs = self.switches.get(gate)
        if not pairs:
            raise NetlistError(f"no switch on gate {gate}")
        if len(pairs) != 1:
            raise NetlistError(f"gate {gate} joins more than one pair of nets: {sorted(pairs)}")
        return next(iter(pairs))


def _words(line):
    return line.split("$", 1)[0].split()


def read(path, cell="sar_array"):
    """Read one .subckt from a netlist: its body, unit capacitors and switches."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    lines = text.replace("\n+", " ").splitlines()
    ports, body, inside, ended = None, [], False, False
    for number, line in enumerate(lines, start=1):
        words = _words(line)
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            inside, ended = False, True
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not ended:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    netlist = ArrayNetlist(ports=ports, body=body)

    for line in body:
        words = _words(line)
        head = words[0].lower()
        if head.startswith("c"):
            continue
        if not head.startswith("x"):
            raise NetlistError(f"{path}: not a device or capacitor: {line.strip()}")
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130")), None)
        if model is None:
            raise NetlistError(f"{path}: device without a kit model: {line.strip()}")
        nets = words[1:words.index(model)]
        values = dict(word.split("=", 1) for word in words[words.index(model) + 1:] if "=" in word)
        if model == UNIT_MODEL:
            if len(nets) != 2:
                raise NetlistError(f"{path}: capacitor without two nets: {line.strip()}")
            size = (float(values.get("w", "nan")), float(values.get("l", "nan")))
            if netlist.unit_size is None:
                netlist.unit_size = size
            elif size != netlist.unit_size:
                raise NetlistError(f"{path}: unit {size} differs from {netlist.unit_size}: {line.strip()}")
            key = tuple(nets)
            netlist.units[key] = netlist.units.get(key, 0) + 1
        elif model in SWITCH_MODELS:
            if len(nets) != 4:
                raise NetlistError(f"{path}: transistor without four nets: {line.strip()}")
            drain, gate, source, _ = nets
            if gate in GATES and drain != source:
                netlist.switches.setdefault(gate, set()).add(tuple(sorted((drain, source))))
    if not netlist.units:
        raise NetlistError(f"{path}: no {UNIT_MODEL} in {cell}")
    if not netlist.plates:
        raise NetlistError(f"{path}: no unit has a bottom plate on a net b<number>")
    return netlist
