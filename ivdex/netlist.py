import re
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

from . import tech

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}
UNCONTACTED = "?"               # leads the placeholder net of an uncontacted node


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int                      # nm
    l: int

    def key(self):
        """Identity for comparison with the layout: source and drain may swap."""
        return (tuple(sorted((self.drain, self.source))), self.gate, self.body, self.model, self.w, self.l)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def _logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def _value(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u)?", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the size {text!r}")
    value = float(match.group(1))
    if not match.group(2) and value < 1e-3:
        value *= 1e6            # given in metres
    try:
        return tech.nm(value)
    except tech.TechError as error:
        raise NetlistError(f"{where}: {error}") from None


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    text = path.read_text()
    cells = {}
    current = None
    for number, line in _logical_lines(text, path):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ENDS without .SUBCKT")
            cells[current.name] = current
            current = None
        elif head.startswith(("x", "m")):
            if current is None:
                raise NetlistError(f"{where}: device outside a .SUBCKT")
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            if len(nodes) != 5:
                raise NetlistError(f"{where}: a transistor needs drain, gate, source, body and model")
            drain, gate, source, body, model = nodes
            model = model if model.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + model
            if model not in MODELS:
                raise NetlistError(f"{where}: unknown device model {model}")
            for key in ("w", "l"):
                if key not in params:
                    raise NetlistError(f"{where}: {words[0]} has no {key}")
            if set(params) - {"w", "l", "m", "nf"}:
                raise NetlistError(f"{where}: unexpected parameters {sorted(set(params) - {'w', 'l', 'm', 'nf'})}")
            if params.get("m", "1") != "1" or params.get("nf", "1") != "1":
                raise NetlistError(f"{where}: write each finger as its own device")
            current.devices.append(Transistor(words[0], drain, gate, source, body, model,
                                              _value(params["w"], where), _value(params["l"], where)))
        else:
            raise NetlistError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if not cells:
        raise NetlistError(f"{path}: no .SUBCKT found")
    return cells


def load(path, name):
    cells = parse(path)
    if name not in cells:
        raise NetlistError(f"{path}: no .SUBCKT named {name}")
    return cells[name]


def compare(subckt, drawn):
    """Refuse a layout whose transistors differ from the netlist's.

    An uncontacted node of a run carries a placeholder net, which is matched by structure to one
    netlist net. That net must not be a port or a net the layout names, because an uncontacted
    node reaches nothing but its own two gates' diffusion."""
    if _assignment(subckt, drawn) is not None:
        return
    want = sorted(d.key() for d in subckt.devices)
    have = sorted(d.key() for d in drawn)
    missing = [k for k in want if k not in have]
    extra = [_shown(k) for k in have if k not in want]
    raise NetlistError(f"{subckt.name}: layout differs from its netlist; missing {missing}, extra {extra}")


def _assignment(subckt, drawn):
    """The first mapping of placeholders to netlist nets that makes both device lists agree."""
    unnamed = sorted({n for d in drawn for n in (d.drain, d.source) if n.startswith(UNCONTACTED)})
    named = {n for d in drawn for n in (d.drain, d.gate, d.source, d.body)} - set(unnamed)
    free = sorted({n for d in subckt.devices for n in (d.drain, d.source)} - named - set(subckt.ports))
    want = Counter(d.key() for d in subckt.devices)

    def fits(mapping):
        resolved = [d for d in drawn if all(n in mapping or not n.startswith(UNCONTACTED) for n in (d.drain, d.source))]
        have = Counter(_renamed(d, mapping).key() for d in resolved)
        if len(resolved) == len(drawn):
            return have == want
        return not have - want

    def search(mapping):
        if not fits(mapping):
            return None
        if len(mapping) == len(unnamed):
            return mapping
        for net in free:
            if net not in mapping.values():
                found = search({**mapping, unnamed[len(mapping)]: net})
                if found is not None:
                    return found
        return None

    return search({})


def _renamed(device, mapping):
    return replace(device, drain=mapping.get(device.drain, device.drain),
                   source=mapping.get(device.source, device.source))


def _shown(key):
    nets = tuple(f"uncontacted {n[1:]}" if n.startswith(UNCONTACTED) else n for n in key[0])
    return (nets,) + key[1:]
