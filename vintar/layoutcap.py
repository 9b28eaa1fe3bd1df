"""Wiring capacitance of the drawn squarer/divider core, from Magic's extracted netlist."""

import sys
from collections import defaultdict

GROUND = "VSSA"
LOOPS = {
    "p": ("IP", "AP", "BP", "CP", "IDENP"),
    "n": ("IN", "AN", "BN", "CN", "IDENN"),
}
NETS = ("AP", "AN", "BP", "BN", "CP", "CN", "IDENP", "IDENN", "IP", "IN",
        "ISQ", "VQL", "VQH", "LK", "V1", "V2")
PAIRS = (("AP", "AN"), ("BP", "BN"), ("CP", "CN"), ("IDENP", "IDENN"), ("IP", "IN"),
         ("BN", "CP"), ("BP", "CN"))
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text, line):
    """A SPICE capacitance such as 2.4e-14 or 24f, in farads."""
    try:
        number = text.lower()
        if len(number) > 2 and number[-1] == "f" and number[-2] in SCALE:
            number = number[:-1]
        if number[-1] in SCALE:
            return float(number[:-1]) * SCALE[number[-1]]
        return float(number)
    except (ValueError, IndexError):
        raise ValueError(f"unreadable capacitance {text!r} in: {line.strip()}") from None


class Wiring:
    """Capacitors between net pairs, with the net names in upper case."""

    def __init__(self, text):
        self.pairs = defaultdict(float)
        for line in text.splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "cC":
                continue
            if len(fields) < 4:
                raise ValueError(f"capacitor without its value: {line.strip()}")
            a, b = fields[1].upper(), fields[2].upper()
            farads = value(fields[3], line)
            if farads < 0:
                raise ValueError(f"negative capacitance in: {line.strip()}")
            if a != b:
                self.pairs[frozenset((a, b))] += farads
        if not self.pairs:
            raise ValueError("the netlist holds no capacitors")

    def nets(self):
        return {net for pair in self.pairs for net in pair}

    def _known(self, net):
        if net not in self.nets():
            raise KeyError(f"no capacitor on net {net}")

    def total(self):
        return sum(self.pairs.values())

    def net(self, net):
        """Everything on one net: to ground and to every other net."""
        self._known(net)
        return sum(c for pair, c in self.pairs.items() if net in pair)

    def ground(self, net):
        self._known(net)
        return self.pairs.get(frozenset((net, GROUND)), 0.0)

    def coupling(self, a, b):
        self._known(a)
        self._known(b)
        return self.pairs.get(frozenset((a, b)), 0.0)

    def worst_cross(self):
        """The largest coupling between a net of one loop and a net of the other."""
        worst = None
        for a in LOOPS["p"]:
            for b in LOOPS["n"]:
                c = self.pairs.get(frozenset((a, b)), 0.0)
                if worst is None or c > worst[2]:
                    worst = (a, b, c)
        return worst


def table(columns):
    """Markdown table of the wiring, one column a netlist: [(title, Wiring), ...]."""
    titles = [title for title, _ in columns]
    lines = ["| item | " + " | ".join(titles) + " |",
             "| --- |" + " --- |" * len(columns)]
    lines.append("| wiring in all | " + " | ".join(
        f"{wiring.total() * 1e12:.2f} pF" for _, wiring in columns) + " |")
    for net in NETS:
        lines.append(f"| {net}, all (to VSSA) | " + " | ".join(
            f"{wiring.net(net) * 1e15:.1f} ({wiring.ground(net) * 1e15:.1f}) fF"
            for _, wiring in columns) + " |")
    for a, b in PAIRS:
        lines.append(f"| {a}-{b} | " + " | ".join(
            f"{wiring.coupling(a, b) * 1e15:.2f} fF" for _, wiring in columns) + " |")
    cells = []
    for _, wiring in columns:
        a, b, c = wiring.worst_cross()
        cells.append(f"{c * 1e15:.2f} fF ({a}-{b})")
    lines.append("| largest between the loops | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2 or len(argv) % 2 == 0:
        print("usage: python -m vintar.layoutcap TITLE NETLIST [TITLE NETLIST ...]", file=sys.stderr)
        return 2
    columns = []
    for title, path in zip(argv[1::2], argv[2::2]):
        with open(path) as netlist:
            columns.append((title, Wiring(netlist.read())))
    print(table(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
