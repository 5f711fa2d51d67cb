"""Corner runs of plain ngspice decks"""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def config_corners(path):
    """The [[corner]] tables that one configuration file writes itself, as model sections, temperature and supply."""
    with open(path, "rb") as file:
        tables = tomllib.load(file).get("corner", [])
    return {corner["name"]: (f"mos_{corner['process']}", f"res_{corner.get('res', 'typ')}",
                             f"cap_{corner.get('cap', 'typ')}", corner["temp"], corner["vdd"]) for corner in tables}


# the sign-off corners, and the crossed corners that the records configuration adds
CORNERS = config_corners(ROOT / "signoff" / "sousplit.limits.toml")
CROSSINGS = config_corners(ROOT / "signoff" / "records.toml")
SETTINGS = {**CORNERS, **CROSSINGS}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


def _substitute(text, pattern, replacement, deck):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"pattern {pattern!r} found {count} times in {deck.name}")
    return text


def _set_line(text, pattern, line, deck):
    """Replace the deck's own line, or add it under the title when the deck leaves it to sign-off."""
    if re.search(pattern, text, flags=re.MULTILINE):
        return _substitute(text, pattern, line, deck)
    title, _, rest = text.partition("\n")
    return f"{title}\n{line}\n{rest}"


def _source(deck):
    """The deck's text with the text of every project file that it includes."""
    text = deck.read_text()
    parts = [text]
    for name in re.findall(r"^\.include (\S+)$", text, flags=re.MULTILINE):
        path = (deck.parent / name).resolve()
        if path.is_file() and ROOT in path.parents:
            parts.append(_source(path))
    return "\n".join(parts)


def corner_deck(deck, corner, params=None):
    """The deck's text with the corner's model sections, temperature and parameters."""
    mos, res, cap, temp, _ = SETTINGS[corner]
    text = deck.read_text()
    text = _set_line(text, r"^\.lib cornerMOSlv\.lib \w+$", f".lib cornerMOSlv.lib {mos}", deck)
    text = _set_line(text, r"^\.lib cornerRES\.lib \w+$", f".lib cornerRES.lib {res}", deck)
    text = _set_line(text, r"^\.lib cornerCAP\.lib \w+$", f".lib cornerCAP.lib {cap}", deck)
    text = _set_line(text, r"^\.temp \S+$", f".temp {temp}", deck)

    # Parameters on a shared line are set again at the end, because ngspice keeps the last value.
    source = _source(deck)
    overrides = []
    for name, value in (params or {}).items():
        if re.search(rf"^\.param {name}=\S+$", text, flags=re.MULTILINE):
            text = _substitute(text, rf"^\.param {name}=\S+$", f".param {name}={value}", deck)
        elif re.search(rf"^\.param\b.*\b{name}=", source, flags=re.MULTILINE):
            overrides.append(f".param {name}={value}")
        else:
            raise RunError(f"parameter {name} is not set in {deck.name} or its includes")
    if overrides:
        text = _substitute(text, r"^\.end\s*\Z", "\n".join(overrides) + "\n.end\n", deck)

    # Make the includes absolute, because the run folder is not beside the deck.
    def absolute(match):
        return f".include {(deck.parent / match.group(1)).resolve()}"

    return re.sub(r"^\.include (\S+)$", absolute, text, flags=re.MULTILINE)


def values(log, names):
    """The figures printed as 'name = number'; a missing or garbled one is an error."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.MULTILINE)
        if not match:
            raise RunError(f"no {name} in the log")
        if not re.fullmatch(NUMBER, match[-1]):
            raise RunError(f"{name} = {match[-1]} is no number")
        found[name] = float(match[-1])
    return found


def every_value(log, name):
    """Every figure printed under one name by echo or meas, in order; none, or a garbled one, is an error."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if not found:
        raise RunError(f"no {name} in the log")
    for text in found:
        if not re.fullmatch(NUMBER, text):
            raise RunError(f"{name} = {text} is no number")
    return [float(text) for text in found]


def add_probes(text, lines):
    """Insert control lines at the end of the deck's last control block."""
    if not lines:
        return text
    head, separator, tail = text.rpartition("\n.endc")
    if not separator:
        raise RunError("the deck has no .endc to add probes to")
    return head + "\n" + "\n".join(lines) + separator + tail


def shown(path):
    """A path as a record prints it: from the project's root when it lies inside, so no machine path is written."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def simulate(deck, corner, folder, names, params=None, probes=None):
    """Run the deck at a corner in its own folder and return the named figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(add_probes(corner_deck(deck, corner, params), probes))
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {shown(folder / 'deck.log')}")
    if re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log, flags=re.MULTILINE):
        raise RunError(f"ngspice reported an error, see {shown(folder / 'deck.log')}")
    try:
        return values(log, names)
    except RunError as error:
        raise RunError(f"{error}, see {shown(folder / 'deck.log')}") from None


def signoff_sim(bench, corner, folder, config="signoff/records.toml"):
    """Run one bench at one corner through signoff, on the extracted core, and return its run logs."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)
    # signoff sim exits with 1 when a row misses, which is still a figure; a run that judged no row failed
    judged = re.search(r"^row \S+, ", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 and not (result.returncode == 1 and judged):
        raise RunError(f"signoff sim exited with {result.returncode}, see {shown(folder)}.log")
    # a deck leaves run.log, a command bench command.log
    logs = sorted(folder.glob(f"spec/{bench}/*/run.log")) + sorted(folder.glob(f"spec/{bench}/*/command.log"))
    if not logs:
        raise RunError(f"signoff sim left no run log under {shown(folder)}")
    return "\n".join(log.read_text() for log in logs)
