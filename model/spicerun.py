"""Corner runs of plain ngspice decks"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# corner: MOS, resistor and capacitor sections, temperature, supply
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -20, 1.08),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 85, 1.08),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", -20, 1.32),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85, 1.32),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


def _substitute(text, pattern, replacement, deck):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"pattern {pattern!r} found {count} times in {deck.name}")
    return text


def corner_deck(deck, corner, params=None):
    """The deck's text with the corner's model sections, temperature and parameters."""
    mos, res, cap, temp, _ = CORNERS[corner]
    text = deck.read_text()
    text = _substitute(text, r"^\.lib cornerMOSlv\.lib \w+$", f".lib cornerMOSlv.lib {mos}", deck)
    text = _substitute(text, r"^\.lib cornerRES\.lib \w+$", f".lib cornerRES.lib {res}", deck)
    text = _substitute(text, r"^\.lib cornerCAP\.lib \w+$", f".lib cornerCAP.lib {cap}", deck)
    text = _substitute(text, r"^\.temp \S+$", f".temp {temp}", deck)
    for name, value in (params or {}).items():
        text = _substitute(text, rf"^\.param {name}=\S+$", f".param {name}={value}", deck)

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


def simulate(deck, corner, folder, names, params=None):
    """Run the deck at a corner in its own folder and return the named figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(corner_deck(deck, corner, params))
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {folder / 'deck.log'}")
    if re.search(r"^(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log, flags=re.MULTILINE):
        raise RunError(f"ngspice reported an error, see {folder / 'deck.log'}")
    try:
        return values(log, names)
    except RunError as error:
        raise RunError(f"{error}, see {folder / 'deck.log'}") from None
