import re
from dataclasses import dataclass
from pathlib import Path

from . import tech

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}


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
    """Refuse a layout whose transistors differ from the netlist's."""
    want = sorted(d.key() for d in subckt.devices)
    have = sorted(d.key() for d in drawn)
    if want != have:
        missing = [k for k in want if k not in have]
        extra = [k for k in have if k not in want]
        raise NetlistError(f"{subckt.name}: layout differs from its netlist; missing {missing}, extra {extra}")
