"""Listed misses of the pending list"""

from dataclasses import dataclass
from pathlib import Path


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    """One judged row: its key in the pending list, whether it holds, its text and the name of a passing row."""
    key: str
    passes: bool
    text: str
    name: str | None = None


def rows(path, prefix, error=PendingError):
    """The key after the prefix in every row of the pending list that starts with it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no pending list")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: {problem}") from None

    # read the key of each row, and refuse a row without one or a key given twice
    found = set()
    for number, line in enumerate(lines, 1):
        if not line.startswith(prefix):
            continue
        words = line[len(prefix):].split()
        if not words:
            raise error(f"{path}:{number}: the row '{line.strip()}' names nothing after {prefix}")
        if words[0] in found:
            raise error(f"{path}:{number}: {prefix}{words[0]} is listed twice")
        found.add(words[0])
    return found


def verdict(checks, listed, prefix, miss="miss", uncovered="listed row not covered by this run", known=None,
            uncovered_fails=True):
    """Lines to print and whether the command fails.

    A miss fails unless its row is listed, and a listed row that passes fails,
    so that the pending list is kept up to date. A listed row outside known,
    the keys of the checks by default, gets an uncovered line and fails only
    where uncovered_fails is set. A command that runs a subset of its rows
    clears it, because a row it did not run says nothing about the list.
    """
    lines, failed = [], False
    for check in checks:
        if check.passes and check.key in listed:
            lines.append(f"listed miss passes: {check.text if check.name is None else check.name}, "
                         f"remove {prefix}{check.key} from signoff/pending")
            failed = True
        elif not check.passes and check.key in listed:
            lines.append(f"listed {miss}: {check.text}")
        elif not check.passes:
            lines.append(f"{miss}: {check.text}")
            failed = True
    known = {check.key for check in checks} if known is None else set(known)
    for key in sorted(set(listed) - known):
        lines.append(f"{uncovered}: {prefix}{key}")
        failed = failed or uncovered_fails
    return lines, failed
