import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

EXTRACTED = Path("build/extracted/lna.spice")
DOC_NETS = ("in", "outp", "outn", "m", "b1", "b2")
# Every array's ptap ring ties the substrate to vss, so Magic puts each wire's capacitance to substrate on vss.
GROUND = ("0", "vss", "gnd", "vsubs", "sub", "sub!")
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
          "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?", re.I)
DEVICES = "rxmqdl"  # elements whose nodes name nets but carry no parasitic capacitance


class ExtractedError(ValueError):
    pass


@dataclass
class Parasitics:
    """Wire capacitance of each net of one extracted netlist, in fF."""
    nets: set = field(default_factory=set)
    ground: dict = field(default_factory=dict)  # net: fF to ground
    coupling: dict = field(default_factory=dict)  # net: {other net: fF}

    def known(self, net):
        if net not in self.nets:
            raise ExtractedError(f"net {net!r} is not in the extracted netlist")
        if is_ground(net):
            raise ExtractedError(f"net {net!r} is the ground the capacitances are taken to")

    def to_ground(self, net):
        self.known(net)
        return self.ground.get(net, 0.0)

    def coupled(self, net):
        self.known(net)
        return dict(self.coupling.get(net, {}))

    def largest_coupling(self, net):
        """The net most strongly coupled to net, and that capacitance."""
        found = self.coupled(net)
        if not found:
            raise ExtractedError(f"net {net!r} couples to no other net")
        return max(found.items(), key=lambda item: item[1])


def net_of(node):
    """The schematic net of one of Magic's "rc" pieces (outp__label0xn28 or b1__w_54022_26052t1 is outp or b1)."""
    return node.split("__", 1)[0]


def is_ground(net):
    return net.lower() in GROUND


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractedError(f"{where}: {text!r} is not a value")
    number, scale = match.groups()
    return float(number) * SCALES[scale.lower()] if scale else float(number)


def lines(path):
    """The netlist's lines with each continuation joined to its element, as (line number, text)."""
    try:
        raw = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ExtractedError(f"{path}: no such file; run signoff extract first") from None
    joined = []
    for number, line in enumerate(raw, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ExtractedError(f"{path}:{number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))
    return joined


def read(path=EXTRACTED):
    found = Parasitics()
    for number, text in lines(path):
        where = f"{path}:{number}"
        tokens = text.split()
        kind = tokens[0][0].lower()
        if kind == ".":
            if tokens[0].lower() == ".subckt":
                found.nets |= {net_of(node) for node in tokens[2:] if "=" not in node}
            continue
        if kind == "c":
            if len(tokens) < 4:
                raise ExtractedError(f"{where}: a capacitor needs two nodes and a value: {text!r}")
            a, b = net_of(tokens[1]), net_of(tokens[2])
            farads = value(tokens[3], where)
            found.nets |= {a, b}
            if a == b or (is_ground(a) and is_ground(b)):
                continue
            if is_ground(a) or is_ground(b):
                net = b if is_ground(a) else a
                found.ground[net] = found.ground.get(net, 0.0) + farads * 1e15
                continue
            for net, other in ((a, b), (b, a)):
                row = found.coupling.setdefault(net, {})
                row[other] = row.get(other, 0.0) + farads * 1e15
            continue
        if kind not in DEVICES:
            raise ExtractedError(f"{where}: an element this reader does not know: {text!r}")
        nodes = [token for token in tokens[1:] if "=" not in token]
        nodes = nodes[:-1] if kind in "xmqd" else nodes[:2]  # without the model, or the value
        if len(nodes) < 2:
            raise ExtractedError(f"{where}: an element with fewer than two nodes: {text!r}")
        found.nets |= {net_of(node) for node in nodes}
    return found


# NPN TERMINALS
# At 27 C and above ngspice's Newton iteration does not settle an npn13G2 whose base sits on its emitter's net,
# which is why the arrays leave their dummies' bases open.

def base_on_emitter(path=EXTRACTED):
    """The instance name of every npn13G2 of the netlist whose base and emitter lie on one net."""
    found = []
    for number, text in lines(path):
        tokens = text.split()
        nodes = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0].lower() != "x" or not nodes or nodes[-1].lower() != "npn13g2":
            continue
        if len(nodes) != 5:
            raise ExtractedError(f"{path}:{number}: an npn13G2 needs collector, base, emitter and substrate: "
                                 f"{text!r}")
        if net_of(nodes[1]) == net_of(nodes[2]):
            found.append(tokens[0])
    return found


# WIRING CAPACITANCE
# Each signal net's capacitance, to ground and to every other net, is a design input of the sizer's
# prediction (outp_wiring and the others), and M3's drain bus from outn to node M apart (m3_bus a unit).
WIRING_TOLERANCE = 3.0  # fF


def total(parasitics, net):
    """A net's capacitance to ground and to every other net, in fF."""
    return parasitics.to_ground(net) + sum(parasitics.coupled(net).values())


def wiring(parasitics, sizing):
    """{figure: (extracted fF, design input fF)} of each wired net, the bus counted on outn and not on m."""
    from .predict import WIRED_NETS

    bus = sizing.m3_bus * sizing.m3_units * 1e15
    coupled = parasitics.coupled("outn").get("m", 0.0)
    found = {}
    for net in WIRED_NETS:
        design = getattr(sizing, f"{net}_wiring") * 1e15
        found[net] = (total(parasitics, net) - (coupled if net == "m" else 0.0), design + (bus if net == "outn" else 0.0))
    found["outn to m"] = (coupled, bus)
    return found


def wiring_misses(parasitics, sizing, tolerance=WIRING_TOLERANCE):
    """Each figure whose extracted capacitance is more than tolerance fF from its design input."""
    return [f"{figure}: {found:.1f} fF extracted against {design:.1f} fF in the design inputs"
            for figure, (found, design) in wiring(parasitics, sizing).items() if abs(found - design) > tolerance]


def doc_figures(path=EXTRACTED, nets=DOC_NETS):
    """Each net's extracted capacitance to ground in fF, for the design note."""
    found = read(path)
    return {net: found.to_ground(net) for net in nets}


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else EXTRACTED
    for net, capacitance in doc_figures(path).items():
        print(f"{net:5} {capacitance:7.2f} fF")
