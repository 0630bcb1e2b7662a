import re
from pathlib import Path

from figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "sequencer.vvp"
SEQUENCER = ROOT / "benches" / "include" / "sequencer.spice"

# ngspice lines that void a run
SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                           r"no such command|undefined parameter", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*error:\s*measure", re.IGNORECASE)


def sequencer_wrapper(folder):
    # signoff puts the project's root in place of $ROOT only in plain decks.
    if not COSIM.is_file():
        raise FigureError(f"{COSIM} is missing; run make cosim")
    path = folder / "sequencer.spice"
    path.write_text(SEQUENCER.read_text().replace("$ROOT", str(ROOT)))
    return path


def command_deck(title, includes):
    return "\n".join([title] + [f".include {path}" for path in includes] + [".end"]) + "\n"


def log_failure(text, measures_checked=False):
    """The first line of an ngspice log that voids the run, or None. A deck that presets and checks
    each of its measures may pass measures_checked, so that a failed measure alone does not."""
    for line in text.splitlines():
        if SPICE_FAILURE.search(line) and not (measures_checked and FAILED_MEASURE.match(line)):
            return line.strip()
    return None
