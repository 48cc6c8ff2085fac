"""Source hygiene of the repository: findings (file, line, what) from the files git lists.

Checks, each a function over one file (so a test can hand it a damaged copy):
  wall_clock_bounds  - a run bounded or judged by a clock: a timeout keyword argument, the
                       timeout command as a shell prefix, an alarm signal, a Tcl timer (runs
                       end by a count: a transient's stop time, a script's last command)
  open_stdin         - a Python subprocess call that leaves stdin open (a tool that reads it
                       could wait forever); every call gives stdin= or input=
  orfs_seed          - an ORFS config (demo/**/config.mk) that does not export a fixed
                       integer OR_SEED (evaluated by make, includes followed)
  outside_words      - committed text that points at a task text outside the project
                       instead of stating the fact (see OUTSIDE_WORDS)
  ignored_but_tracked - a committed file that .gitignore hides (over the whole repository)
  uncalled_tools     - a tool .ci/run requires (its DEB table) that no project source calls:
                       a Python subprocess argument list starting with it ("tool", ...), or a
                       Makefile / shell recipe running it (at a line's start, after `&&`, `;`
                       or `|`); ORFS's own calls (yosys) count only where a project file calls
                       the tool too

    python -m asdlib.hygiene     # prints every finding; exits nonzero if there is one
"""
import ast
import os
import re
import subprocess
import sys
from pathlib import Path

from asdlib import BUILD, ROOT

# --- which files ---------------------------------------------------------------------------
SOURCE_SUFFIXES = (".py", ".tcl", ".sdc", ".mk", ".sh", ".toml", ".cfg", ".ini")


def project_files(root: Path = ROOT) -> list[Path]:
    """Tracked files plus new ones not ignored (git ls-files -co --exclude-standard)."""
    out = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "-c", "-o", "--exclude-standard"],
                         capture_output=True, text=True, check=True, stdin=subprocess.DEVNULL).stdout
    return sorted({root / p for p in out.split("\0") if p and (root / p).is_file()})


def is_source(path: Path) -> bool:
    """Python, Tcl, make and shell sources (the CI scripts under .ci/ have no suffix)."""
    return (path.suffix in SOURCE_SUFFIXES or path.name == "Makefile"
            or path.parent.name == ".ci")


def _text(path: Path) -> str | None:
    """The file as text, or None for a binary file."""
    data = Path(path).read_bytes()
    if b"\0" in data:
        return None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        return None


def rel(path: Path) -> str:
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


# --- runs bounded by a clock ---------------------------------------------------------------
# (each pattern written so that it does not match its own source line)
WALL_CLOCK = [
    (re.compile(r"\btimeout\s*="), "a timeout keyword"),
    (re.compile(r"(?:^|[\s;&|(`])timeout\s+(?:-\S+\s+)*\d"), "the timeout command as a prefix"),
    (re.compile(r"""['"]timeout['"]\s*,"""), "timeout as a command in an argument list"),
    (re.compile(r"\bsignal\.alarm\b|\bSIGALR[M]\b|\bsetitime[r]\b"), "an alarm signal"),
    (re.compile(r"\bmark\.timeout\b"), "a pytest timeout mark"),
]
TCL_WALL_CLOCK = (re.compile(r"\bafter\s+\d+"), "a Tcl `after N` timer")


def wall_clock_bounds(path: Path) -> list[tuple[str, int, str]]:
    """(file, line, what) for every wall-clock bound on a run in one source file."""
    text = _text(path)
    if text is None:
        return []
    pats = WALL_CLOCK + ([TCL_WALL_CLOCK] if Path(path).suffix in (".tcl", ".sdc") else [])
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        for pat, what in pats:
            if pat.search(line):
                out.append((rel(path), n, f"{what}: {line.strip()}"))
    return out


# --- subprocess calls with stdin open ------------------------------------------------------
SUBPROCESS_CALLS = ("run", "Popen", "call", "check_call", "check_output")


def open_stdin(path: Path) -> list[tuple[str, int, str]]:
    """(file, line, what) for every subprocess.<call>(...) in a Python file without stdin=
    or input=."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    out = []
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                and node.func.attr in SUBPROCESS_CALLS
                and isinstance(node.func.value, ast.Name) and node.func.value.id == "subprocess"
                and not any(k.arg in ("stdin", "input") for k in node.keywords)):
            out.append((rel(path), node.lineno, f"subprocess.{node.func.attr} without stdin="))
    return out


# --- fixed router seed in the ORFS configs -------------------------------------------------
SEED_VAR = "OR_SEED"      # ORFS passes it to detailed_route -or_seed (scripts/detail_route.tcl)


def orfs_configs(files: list[Path]) -> list[Path]:
    return [p for p in files if p.name == "config.mk" and rel(p).startswith("demo/")]


def seed_of(config: Path) -> tuple[str, str]:
    """(what a recipe under `config` sees in its environment as OR_SEED, "" if unset or not
    exported; the variable's text as written, before expansion): make evaluates the config
    as ORFS would include it (project variables set)."""
    env = {k: v for k, v in os.environ.items()
           if k not in (SEED_VAR, "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    rule = (f'hygiene-print-seed: ; @printf "%s|%s\\n" "$${SEED_VAR}" '
            f"'$(subst $$,$$$$,$(value {SEED_VAR}))'")
    p = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(config), "--eval", rule,
                        "hygiene-print-seed", f"WHETRA_ROOT={ROOT}",
                        f"BLOCK_DIR={BUILD / 'hygiene'}", "MULT_W=4"],
                       cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise RuntimeError(f"make could not read {config}:\n{p.stderr}")
    seen, text = p.stdout.rstrip("\n").split("|", 1)
    return seen.strip(), text.strip()


def orfs_seed(config: Path) -> list[tuple[str, int, str]]:
    """[] if the config exports OR_SEED written as a number (not a $(shell ...) or another
    expansion), else one finding."""
    seen, text = seed_of(config)
    if re.fullmatch(r"\d+", seen) and seen == text:
        return []
    return [(rel(config), 0, f"does not export a fixed {SEED_VAR} "
                             f"(recipes see {seen!r}, written {text!r})")]


# --- committed text that points outside the project ----------------------------------------
# a hand-over note, a ticket and a how-to text, by name (letters bracketed so the pattern does
# not match itself); the text should state the fact or the project's own source for it
OUTSIDE_WORDS = re.compile(r"\b(?:b[r]ief|i[s]sue|g[u]ide)(?:s|'s)?\b", re.I)


def outside_words(path: Path) -> list[tuple[str, int, str]]:
    text = _text(path)
    if text is None:
        return []
    return [(rel(path), n, line.strip()[:160])
            for n, line in enumerate(text.splitlines(), 1) if OUTSIDE_WORDS.search(line)]


# --- committed files the ignore rules hide ------------------------------------------------
def ignored_but_tracked(root: Path = ROOT) -> list[tuple[str, int, str]]:
    """Committed files that .gitignore would hide (tool outputs committed by mistake)."""
    out = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "-i", "-c", "--exclude-standard"],
                         capture_output=True, text=True, check=True, stdin=subprocess.DEVNULL).stdout
    return [(p, 0, "committed, but .gitignore hides it") for p in out.split("\0") if p]


# --- tools .ci/run requires that nothing calls --------------------------------------------
CI_RUN = ROOT / ".ci" / "run"
_DEB = re.compile(r"declare -A DEB=\((.*?)\)\n", re.S)


def ci_tools(text: str) -> list[str]:
    """The commands of .ci/run's DEB table ([command]=package ...); ValueError if it has none."""
    m = _DEB.search(text)
    tools = re.findall(r"\[([\w.+-]+)\]=", m.group(1)) if m else []
    if not tools:
        raise ValueError("no DEB table ([command]=package) in .ci/run")
    return tools


def calls_tool(path: Path, tool: str) -> bool:
    """Whether the file runs `tool`: a Python argument list starting with it, or a Makefile /
    shell / Tcl line running it."""
    text = _text(path)
    if text is None:
        return False
    t = re.escape(tool)
    if path.suffix == ".py":
        return re.search(rf"[\[(]\s*[\"']{t}[\"']\s*,", text) is not None
    return re.search(rf"(?:^\t|&&|;|\|)\s*(?:[A-Z_]+=\S+\s+)*{t}\s", text, re.M) is not None


def uncalled_tools(ci_run: Path = CI_RUN, files: list[Path] | None = None
                   ) -> list[tuple[str, int, str]]:
    """The tools of .ci/run's DEB table that no project file (but .ci/run itself) runs."""
    files = [p for p in (project_files() if files is None else files)
             if p.resolve() != Path(ci_run).resolve() and (is_source(p) or p.name == "Makefile")]
    text = Path(ci_run).read_text()
    line = next((n for n, l in enumerate(text.splitlines(), 1) if "declare -A DEB=" in l), 0)
    return [(rel(Path(ci_run)), line, f"requires {tool}, which no project file runs")
            for tool in ci_tools(text) if not any(calls_tool(p, tool) for p in files)]


# --- all -----------------------------------------------------------------------------------
def findings(root: Path = ROOT) -> dict[str, list[tuple[str, int, str]]]:
    files = project_files(root)
    src = [p for p in files if is_source(p)]
    return {
        "wall_clock_bounds": [f for p in src for f in wall_clock_bounds(p)],
        "open_stdin": [f for p in src if p.suffix == ".py" for f in open_stdin(p)],
        "orfs_seed": [f for p in orfs_configs(files) for f in orfs_seed(p)],
        "ignored_but_tracked": ignored_but_tracked(root),
        "outside_words": [f for p in files for f in outside_words(p)],
        "uncalled_tools": uncalled_tools(root / ".ci" / "run", files),
    }


def fmt(found: list[tuple[str, int, str]]) -> str:
    return "\n".join(f"{f}:{n}: {what}" for f, n, what in found)


def main(argv=None) -> int:
    bad = 0
    for name, found in findings().items():
        print(f"{name}: {len(found)} finding(s)")
        if found:
            print(fmt(found))
        bad += len(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
