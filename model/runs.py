"""ngspice runs of the model decks"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from terms import ModelError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FAILURE = re.compile(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|Transient op", re.MULTILINE)


class Setting:
    """The corner's files and folder, as signoff hands them to a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP",
                                     "SIGNOFF_VTUNE_MIN", "SIGNOFF_VTUNE_MAX") if not environment.get(name)]
        if missing:
            raise ModelError("not set: " + ", ".join(missing))
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        self.corner = environment.get("SIGNOFF_CORNER", "")
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.vtune_min = float(environment["SIGNOFF_VTUNE_MIN"])
        self.vtune_max = float(environment["SIGNOFF_VTUNE_MAX"])
        self.spiceinit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run_deck(setting, deck, name, params=None):
    """Run a deck from benches/ with the corner's header and cells in its own folder; returns the folder and log."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(setting.spiceinit, folder / ".spiceinit")
    text = (BENCHES / deck).read_text()
    title, _, body = text.partition("\n")

    # make the deck's includes absolute, since the run folder is elsewhere
    body = re.sub(r"^\.include (\S+)$", lambda match: f".include {(BENCHES / match.group(1)).resolve()}",
                  body, flags=re.MULTILINE)

    # set the point's parameters after the deck's own, because ngspice keeps the last value
    overrides = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    body, count = re.subn(r"^\.end\s*\Z", overrides + ".end\n", body, flags=re.MULTILINE)
    if count != 1:
        raise ModelError(f"{deck} has no final .end")
    (folder / "deck.sp").write_text(f"{title}\n.include {setting.header}\n.include {setting.netlist}\n{body}")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    check_log(log, result.returncode, folder)
    return folder, log


def check_log(log, returncode, folder):
    """A run that exited badly or logged an ngspice error fails."""
    if returncode != 0:
        raise ModelError(f"ngspice exited with {returncode}, see {folder / 'deck.log'}")
    failure = FAILURE.search(log)
    if failure:
        raise ModelError(f"ngspice reported '{failure.group(0)}', see {folder / 'deck.log'}")


def values(log, names):
    """The figures printed as 'name = number'; a missing or garbled one fails."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.MULTILINE)
        if not match:
            raise ModelError(f"no {name} in the log")
        if not re.fullmatch(NUMBER, match[-1]):
            raise ModelError(f"{name} = {match[-1]} is no number")
        found[name] = float(match[-1])
    return found


def table(path, columns, rows=2):
    """wrdata output: the scale and one column per vector, with every vector's own scale column dropped."""
    if not path.is_file() or not path.read_text().strip():
        raise ModelError(f"{path.name} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name} unreadable: {error}") from None
    if data.shape[1] != 2 * columns or len(data) < rows:
        raise ModelError(f"{path.name} has {data.shape[0]} rows of {data.shape[1]}, expected {rows} or more of {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name} holds a value that is not finite")
    return data[:, 0], data[:, 1::2]


def spice_number(text):
    """A SPICE value such as 4.5u or 1.8e-6."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def core_lines(text):
    """The core's instance lines, continuations joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == "sousplit_core"
        elif words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise ModelError("the netlist holds no sousplit_core")
    return lines


def varactor_lines(text, gates):
    """Each MOS varactor (drain on source) of the core whose gate is one of the named nodes: its gate and parameters."""
    wanted = {gate.lower() for gate in gates}
    for line in core_lines(text):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "sg13_lv_nmos" not in line.lower():
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if drain != source or gate not in wanted:
            continue
        yield gate, dict(word.lower().split("=", 1) for word in words if "=" in word)


def varactors(text, gates):
    """Fingers, width and length of the MOS varactors (drain on source) whose gate is each named node."""
    found = {gate.lower(): [] for gate in gates}
    for gate, params in varactor_lines(text, gates):
        per_device = int(spice_number(params.get("ng", "1")))
        copies = int(spice_number(params.get("m", "1")))
        found[gate].append((per_device * copies, spice_number(params["w"]) / per_device, spice_number(params["l"])))
    groups = {}
    for gate, devices in found.items():
        if not devices:
            raise ModelError(f"no varactor on {gate}")
        sizes = {(round(width * 1e9), round(length * 1e9)) for _, width, length in devices}
        if len(sizes) != 1:
            raise ModelError(f"varactors on {gate} differ in size: {sorted(sizes)} nm")
        groups[gate] = (sum(count for count, _, _ in devices), devices[0][1], devices[0][2])
    return groups


def pre_layout(text, gates):
    """The kit's pre_layout flag of the varactors on the named gates: 0 on an extracted netlist, whose wiring is
    drawn, and the kit's default of 1 on a schematic; the C-V run must use the same, because the flag moves the
    device's overlap and fringe capacitance."""
    flags = {int(spice_number(params.get("pre_layout", "1"))) for _, params in varactor_lines(text, gates)}
    if not flags:
        raise ModelError("no varactor to read pre_layout from")
    if len(flags) != 1:
        raise ModelError(f"varactors differ in pre_layout: {sorted(flags)}")
    return flags.pop()
