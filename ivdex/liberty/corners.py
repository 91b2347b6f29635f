import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ivdex.limits.toml"
CONFIG = ROOT / "signoff" / "ivdex.toml"
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
# ngspice's iteration limits for an operating point, a DC sweep point and a transient time point,
# stated so that every run of ours is bounded by count whatever the simulator's defaults become.
ITERATIONS = "itl1=100 itl2=50 itl4=10"
RESCAP = {"nominal": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


def _read(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"there is no file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def load(path=LIMITS):
    corners = []
    for entry in _read(path).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nominal"), entry.get("cap", "nominal"))
        except KeyError as missing:
            raise CornerError(f"{path}: a corner has no {missing}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CornerError(f"{path}: corner {corner.name} has an unknown process {corner.process!r}")
        if corner.res not in RESCAP or corner.cap not in RESCAP:
            raise CornerError(f"{path}: corner {corner.name} has res {corner.res!r} and cap {corner.cap!r}")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def find(name, path=LIMITS):
    """The corner of that name in the limits file."""
    found = load(path)
    for corner in found:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r} in {path}; there are {[c.name for c in found]}")


def spice_options(path=CONFIG):
    """The [spice] options of the sign-off configuration, so that both simulate alike."""
    options = _read(path).get("spice", {}).get("options", "")
    if "gmin" not in options:
        raise CornerError(f"{path}: [spice] options must set gmin")
    return options


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    return Path(root)


def header(corner, options):
    """Model lines for one corner: the files that a section of the kit's combined library includes,
    with the corner's res and cap parameter files."""
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    (res_parameters, res), (cap_parameters, cap) = RESCAP[corner.res], RESCAP[corner.cap]
    files = [combined / "continuous" / f"parameters_fet_{corner.process}.spice",
             combined / "continuous" / f"parameters_res_{res_parameters}.spice",
             combined / "continuous" / f"parameters_cap_{cap_parameters}.spice"]
    files += [combined / "continuous" / f"{name}.spice" for name in MODEL_FILES]
    files += [combined / "corners" / f"{corner.process}.spice",
              combined / "corners" / corner.process / "specialized_cells.spice",
              combined / "rescap" / f"res_{res}__cap_{cap}.spice",
              combined / "rescap" / f"res_{res}__cap_{cap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise CornerError(f"model file {path} is missing")
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
              ("mismatch_factor", 1))]
    lines += [f".include {path}" for path in files]
    lines += [f".option {options} {ITERATIONS}", f".temp {corner.temp:g}"]
    return lines
