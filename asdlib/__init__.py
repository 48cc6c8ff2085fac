"""Whetra dual-rail ASD-CMOS / ASDDL standard-cell library for IHP SG13G2 (package root)."""
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# every run's temporary files (the Makefile's TMPDIR), not the machine's shared folder
TMP = BUILD / "tmp"


def run_folder(parent: Path, name: str) -> Path:
    """A new folder parent/<name>.<unique suffix> that no other run is given: for runs two
    workers could start at once under the same name (the folder stays for its logs)."""
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}.", dir=parent))


class GitError(RuntimeError):
    """git could not answer (not a checkout, no git)."""


def checkout_state(root: Path = ROOT) -> tuple[str, bool]:
    """(the short commit of HEAD, whether tracked files differ from it) of the checkout at
    root: what a report's `Made by` line names. A folder that is not a checkout is an error."""
    def git(*args) -> str:
        p = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                           stdin=subprocess.DEVNULL)
        if p.returncode != 0:
            raise GitError(f"git {' '.join(args)} in {root} failed: {p.stderr.strip()}")
        return p.stdout.strip()
    return (git("rev-parse", "--short", "HEAD"),
            bool(git("status", "--porcelain", "--untracked-files=no")))
