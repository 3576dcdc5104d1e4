# ==============================================================================
# blocks.py   Block decks run at the sign-off corner
# ==============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
LIBRARY = re.compile(r"^(\.lib\s+\S+\s+)(\w+?)(_mismatch)?\s*$", re.I)
PARAMETER = re.compile(r"^\s*\.param\s", re.I)
ASSIGNED = re.compile(r"(\w+)\s*=")


class BlockError(ValueError):
    pass


class Corner:
    """The sign-off corner of this run, as signoff hands it to a command."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.folder = environ["SIGNOFF_DIR"]
            self.header = open(environ["SIGNOFF_HEADER"]).read().splitlines()
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BlockError(f"{missing.args[0]} is not set; run through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED") or None

    def header_for(self, temp=None, seed=None):
        """The corner's header with nominal devices, or with mismatch and a
        seed, and optionally another temperature."""
        lines = []
        for line in self.header:
            match = LIBRARY.match(line)
            if match and not match.group(2).lower().startswith("dio"):
                line = match.group(1) + match.group(2) + ("_mismatch" if seed is not None else "")
            elif line.lower().startswith(".option seed"):
                line = f".option seed={seed if seed is not None else 1}"
            elif line.lower().startswith(".temp") and temp is not None:
                line = f".temp {temp:g}"
            lines.append(line)
        return lines

    def header_as_run(self):
        """The header as signoff wrote it for this run and its sample."""
        return list(self.header)


def inline(path, seen=()):
    """A project file with its project includes expanded in place."""
    full = os.path.join(ROOT, path)
    if full in seen:
        raise BlockError(f"{path} includes itself")
    lines = []
    for line in open(full).read().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines += inline(match.group(1), seen + (full,))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return lines


def assigned(line):
    return {name.lower() for name in ASSIGNED.findall(line.split("$")[0])}


def compose(deck, header, netlist):
    """A runnable deck: title, header, cells, then the deck's own body.

    ngspice keeps the last .param of a name, so a default in the body that the
    header also sets (signoff's --at) is dropped, or it would win."""
    body = inline(deck)
    given = set().union(*[assigned(line) for line in header if PARAMETER.match(line)])
    kept = []
    for line in body[1:]:
        if PARAMETER.match(line) and assigned(line) & given:
            if not assigned(line) <= given:
                raise BlockError(f"{deck}: the header sets only part of '{line.strip()}'")
            continue
        kept.append(line)
    return "\n".join([body[0]] + header + [f".include {netlist}"] + kept) + "\n"


def run_deck(deck, folder, header, netlist, timeout=1200):
    """Run one deck in its own folder and return the figures it printed."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(compose(deck, header, netlist))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{deck} timed out in {folder}") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*Error", line)]
    if done.returncode != 0 or errors:
        raise BlockError(f"{deck} failed in {folder}: " + (errors[0] if errors else
                                                           f"exit {done.returncode}"))
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def need(figures, names, deck, index=-1):
    """The named figures, each as last printed or at the given index of a
    figure printed once for each pass of a loop."""
    values = []
    for name in names:
        if name not in figures:
            raise BlockError(f"{deck} printed no {name}")
        try:
            values.append(figures[name][index])
        except IndexError:
            raise BlockError(f"{deck} printed {name} fewer than {index + 1} times") from None
    return values
