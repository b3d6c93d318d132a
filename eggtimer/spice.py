"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

# A hung ngspice is stopped after this long. Run lengths themselves are set by
# point and cycle counts in the decks, never by this guard.
HANG_GUARD_S = 900
WORKERS_HELP = "ngspice runs at a time, default the cores that this process may use"

ECHO = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def cores():
    """Cores that this process may run on, the default number of ngspice runs at a time."""
    return len(os.sched_getaffinity(0))


def executable(ngspice="ngspice"):
    found = shutil.which(ngspice)
    if found is None:
        raise SpiceError(f"ngspice not found (looked for {ngspice!r} on PATH)")
    return found


def run(deck, folder, ngspice="ngspice", timeout=HANG_GUARD_S, init=None, error=SpiceError):
    """Run one deck in batch mode in its own folder with one thread.

    init is the text of a .spiceinit for the folder, which is how the kit's
    compact models are loaded.
    """
    try:
        program = executable(ngspice)
    except SpiceError as missing:
        raise error(str(missing)) from None
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    if init is not None:
        (folder / ".spiceinit").write_text(init)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise error(f"{folder}: ngspice did not finish in {timeout} s") from None
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"{folder}: ngspice exited with {result.returncode}, see run.out")
    return folder


def render(bench, swaps, error=SpiceError, marks=("{vdd}", "$ROOT")):
    """The bench with each swapped line replaced by its list of lines.

    A swapped line is matched without its outer blanks and must stand in the
    bench exactly once. A line left with one of the marks fails, and so does an
    element below the title and outside .control that reuses the name of a
    swapped element, because ngspice would then hold two of it.
    """
    bench = Path(bench)
    try:
        lines = bench.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{bench}: {problem}") from None
    elements = {line.split()[0].upper(): line for line in swaps if line[:1].isalpha()}

    # swap each known line, and refuse a placeholder left anywhere else
    deck, found, control, strays = [], {line: 0 for line in swaps}, False, []
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        words = stripped.split()
        first = words[0].upper() if words else ""
        if first == ".CONTROL":
            control = True
        elif first == ".ENDC":
            control = False
        if stripped in swaps:
            found[stripped] += 1
            deck += swaps[stripped]
        elif any(mark in line for mark in marks):
            raise error(f"{bench}:{number}: '{stripped}' is a line that eggtimer cannot render")
        else:
            if number > 1 and not control and first in elements:
                strays.append((number, stripped, words[0]))
            deck.append(line)

    # refuse a swapped line that is missing or doubled, then a second instance of one
    for line, count in found.items():
        if count != 1:
            raise error(f"{bench}: the line '{line}' is there {count} times, "
                        f"and eggtimer renders a deck with it exactly once")
    if strays:
        number, stripped, name = strays[0]
        raise error(f"{bench}:{number}: '{stripped}' names {name} again beside the line "
                    f"'{elements[name.upper()]}', which eggtimer swaps")
    return "\n".join(deck) + "\n"


def echoed(path, names):
    """Read `name = value` lines that a deck echoed, one figure per name.

    A name that is missing, repeated or not a finite number raises SpiceError.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no ngspice output")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = ECHO.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SpiceError(f"{path}:{number}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{path}:{number}: {name} = {text} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{path}: ngspice printed no {', '.join(missing)}")
    return found


# binary raw files

RAW_MARKER = b"Binary:\n"
RAW_WRAPPED = re.compile(r"^v\(((?:@|v-sweep).*)\)$")


def raw_name(name):
    """A vector name as it was saved; ngspice wraps the scale and @-vectors of voltage type in v()."""
    name = name.lower()
    match = RAW_WRAPPED.match(name)
    return match.group(1) if match else name


def read_raw(path, error=SpiceError):
    """Vector names and values of a binary raw file of one real plot, values shaped (point, vector)."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: ngspice wrote no raw file")
    data = path.read_bytes()
    at = data.find(RAW_MARKER)
    if at < 0:
        raise error(f"{path}: no binary data, or not a binary raw file")

    # header fields, then the numbered variable lines
    fields, names, listing = {}, [], False
    for number, line in enumerate(data[:at].decode("ascii", errors="replace").splitlines(), start=1):
        if listing:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise error(f"{path}:{number}: unreadable variable line {line!r}")
            names.append(raw_name(parts[1]))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise error(f"{path}:{number}: unreadable header line {line!r}")
        if key == "Variables":
            listing = True
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise error(f"{path}: flags {fields.get('Flags')!r}, expected a real plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise error(f"{path}: no variable or point count") from None
    if count != len(names) or count < 1 or points < 1:
        raise error(f"{path}: {len(names)} variables listed, {count} counted, {points} points")

    # doubles, one point after another
    body = data[at + len(RAW_MARKER):]
    if len(body) != 8 * count * points:
        raise error(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)
