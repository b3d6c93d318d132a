"""Project files"""

from pathlib import Path

LIMITS = ("signoff", "pierce.limits.toml")
RESONATORS = ("data", "resonators.csv")
PENDING = ("signoff", "pending")
BENCHES = ("benches",)
PLAIN_CORE = ("design", "pierce_core.spice")
CASCODE_CORE = ("design", "pierce_cascode.spice")
CASCODE_REFERENCE = ("design", "cascode_reference.spice")

_root = None


class ProjectError(RuntimeError):
    pass


def set_root(path):
    """Take project files from path instead of the working directory, or from it again with None."""
    global _root
    if path is None:
        _root = None
        return
    found = Path(path).resolve()
    if not found.is_dir():
        raise ProjectError(f"--root {path}: no such folder")
    _root = found


def root():
    return _root if _root is not None else Path.cwd()


def path(parts):
    return root().joinpath(*parts)


def file(parts):
    """A file or folder of the project, which must exist."""
    found = path(parts)
    if not found.exists():
        raise ProjectError(f"{found}: not found, so run eggtimer from the project's root or give --root")
    return found
