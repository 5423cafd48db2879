# ------------------------------------------------------------------------------
# willow/post/command.py
# Runs a bench's own decks with the models and cells of a signoff run
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

# signoff sets these for a bench given as a command (signoff help spec)
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")

# ngspice lines that mean a deck did not run as written; ngspice goes on after
# some of them, so its exit status alone does not tell
FAILURES = (
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE | re.MULTILINE),
)


class DeckError(RuntimeError):
    pass


def signoff_environment(environ=None):
    """The run folder, header, netlist and corner that signoff gives a command."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise DeckError(f"not run by signoff: {', '.join(missing)} unset")
    folder, header, netlist = (Path(environ[name]) for name in ENVIRONMENT[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"no file {path}")
    if not folder.is_dir():
        raise DeckError(f"no run folder {folder}")
    return folder, header, netlist, environ["SIGNOFF_CORNER"]


def compose(text, header, netlist):
    """The deck with the run's models and cells after its title line."""
    if "\n" not in text:
        raise DeckError("a deck needs a title line and a body")
    title, rest = text.split("\n", 1)
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}'


def failures(output, returncode):
    """What in an ngspice run says that it failed."""
    found = [f"ngspice exited with status {returncode}"] if returncode != 0 else []
    for pattern in FAILURES:
        found += [match.group(0).strip() for match in pattern.finditer(output)]
    return found


def run_deck(deck, folder, header, netlist, ngspice="ngspice"):
    """Run one deck file in folder as NAME.sp, log in NAME.log; return the output."""
    deck, folder = Path(deck), Path(folder)
    if not deck.is_file():
        raise DeckError(f"no deck {deck}")
    name = deck.stem
    (folder / f"{name}.sp").write_text(compose(deck.read_text(), header, netlist))
    try:
        result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as exc:
        raise DeckError(f"{ngspice} is not on PATH") from exc
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    found = failures(output, result.returncode)
    if found:
        raise DeckError(f"{name}: {'; '.join(found[:3])} (see {name}.log)")
    return output
