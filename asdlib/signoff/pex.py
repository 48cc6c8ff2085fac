"""Parasitic extraction: build/gds/<cell>.gds -> build/pex/<cell>.spice (Magic, kit magicrc).

Magic reads the GDS with the kit's ihp-sg13g2 magicrc, makes every Metal1.text (8/25) label a
port, extracts devices with parasitic capacitance and (with extresist) resistance, and writes
`.subckt <cell> <ports>` for ngspice with the kit models (devices `X... sg13_lv_nmos/pmos`, used
with `.lib cornerMOSlv.lib mos_tt`). Magic's port order differs from the schematic's: map ports
by name. The Magic Tcl script is generated here and written to build/pex/work/<cell>/.
The ports are checked both ways: a cell of ours (asdlib.cells) must carry a label for each of
its CellSpec ports and no other, and the netlist's `.subckt` must have every label as a port
(a GDS without the cell, a label missing, a netlist without the subcircuit or with a port
missing: an error naming it).

    python -m asdlib.signoff.pex asdc_and2_1 [more cells] [--gds FILE] [--out DIR] [--no-r]
"""
import argparse
import os
import platform
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from asdlib import BUILD
from asdlib.cells import CELLS
from asdlib.kit import libs_tech
from asdlib.char.ngspice import write_spiceinit
from asdlib.template import L_METAL1_TEXT, PDK

PEX_DIR = BUILD / "pex"


def pdk_tech() -> Path:
    """The kit's libs.tech directory under $PDK_ROOT."""
    return libs_tech()


def magicrc() -> Path:
    return pdk_tech() / "magic" / f"{PDK}.magicrc"


def gds_labels(gds: Path, cell: str) -> list[str]:
    """Distinct texts on Metal1.text in the top cell `cell` (sorted)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    li = ly.find_layer(*L_METAL1_TEXT)
    names = set()
    if li is not None:
        for it in top.begin_shapes_rec(li):
            if it.shape().is_text():
                names.add(it.shape().text_string)
    return sorted(names)


def magic_script(cell: str, gds: Path, labels: list[str], spice: Path, rc: bool) -> str:
    """Tcl for Magic: read GDS, make the labels ports, extract (R)C, write SPICE."""
    lines = [
        "gds readonly true",
        "gds flatten true",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        # make sure each pin label is a port (Magic already does this for labelled pins;
        # a label that is not yet a port is made one here)
        f"foreach n {{{' '.join(labels)}}} {{",
        "  if {[catch {findlabel $n}]} { puts stderr \"PEX: label $n not found\"; quit -noprompt }",
        "  if {[catch {port index} i] || $i eq \"\" || $i < 0} { port make }",
        "}",
        "extract path .",
        "extract do capacitance",
        "extract do coupling",
    ]
    if rc:
        lines += ["extract do resistance"]
    lines += ["extract all"]
    if rc:
        lines += [
            "ext2sim labels on",
            "ext2sim",
            "extresist tolerance 10",
            "extresist all",
        ]
    lines += [
        "ext2spice lvs",
        "ext2spice format ngspice",
        "ext2spice cthresh 0",
        "ext2spice rthresh 0",
        f"ext2spice extresist {'on' if rc else 'off'}",
        f"ext2spice -p . -o {spice}",
        "quit -noprompt",
    ]
    return "\n".join(l for l in lines if l) + "\n"


def subckt_ports(spice_text: str, cell: str) -> list[str]:
    """Ports of `.subckt cell ...` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", spice_text)
    m = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}\b([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell}")
    return [t for t in m.group(1).split() if "=" not in t]


# Magic's tables are ordered by memory address: two runs whose addresses differ sum a node's
# capacitances in other orders (extresist), and ext2spice may then print one differently in its
# last digit (seen here: asdd_rcell_1 A_T.t0 to VSS as 518.205 or 518.206 aF, printed 0.5182f or
# 0.51821f), enough to move a Liberty entry past the committed-equals-fresh tolerance. So every
# run gets the same addresses: no randomisation (setarch -R), and the same arguments,
# environment and file names whichever folder it runs in (the GDS linked in as LAYOUT, the
# script and the netlist named relative to the run's folder).
LAYOUT = "layout.gds"
SCRIPT = "pex.tcl"


def magic_command() -> list[str]:
    """Magic on the run folder's SCRIPT, its address space not randomised."""
    return (["setarch", platform.machine(), "-R"]
            + ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), SCRIPT])


def magic_env() -> dict[str, str]:
    """The same environment for every run: the folder of the magic found on PATH and the
    system's, the kit (PDK, PDK_ROOT) and a fixed HOME; nothing of the caller's."""
    exe = shutil.which("magic")
    if exe is None:
        raise FileNotFoundError("magic is not on PATH")
    return {"PATH": f"{Path(exe).parent}:/usr/local/bin:/usr/bin:/bin", "PDK": PDK,
            "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "HOME": "/"}


def _run_magic(cell, gds, labels, work, rc) -> tuple[Path, str]:
    spice = work / f"{cell}.spice"
    if spice.exists():
        spice.unlink()
    layout = work / LAYOUT
    if layout.is_symlink() or layout.exists():
        layout.unlink()
    layout.symlink_to(Path(gds).resolve())
    (work / SCRIPT).write_text(magic_script(cell, Path(LAYOUT), labels, Path(spice.name), rc))
    p = subprocess.run(magic_command(), cwd=work, capture_output=True,
                       stdin=subprocess.DEVNULL, text=True, env=magic_env())
    (work / "magic.log").write_text(p.stdout + p.stderr)
    return spice, p.stdout + p.stderr


def extract(cell: str, gds: Path | None = None, out_dir: Path | None = None,
            rc: bool = True) -> Path:
    """Extract `cell` from its GDS; return the path of the written <cell>.spice.

    With rc=True, resistance comes from extresist; if that run fails or loses a port the
    extraction is redone C-only and the header says so.
    """
    gds = Path(gds) if gds else BUILD / "gds" / f"{cell}.gds"
    out_dir = Path(out_dir) if out_dir else PEX_DIR
    work = out_dir / "work" / cell
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    labels = gds_labels(gds, cell)
    if not labels:
        raise ValueError(f"{gds}: no Metal1.text labels in {cell}")
    if cell in CELLS and labels != sorted(CELLS[cell].ports):
        want = set(CELLS[cell].ports)
        raise ValueError(f"{gds}: the labels of {cell} are not its ports: missing "
                         f"{sorted(want - set(labels))}, not ports {sorted(set(labels) - want)}")
    spice, log = _run_magic(cell, gds, labels, work, rc)
    kind = "RC (extresist)" if rc else "C only"
    if not spice.exists():
        raise RuntimeError(f"{kind} extraction of {cell} wrote no netlist; see {work}/magic.log")
    ports = subckt_ports(spice.read_text(), cell)
    if sorted(ports) != labels:
        raise RuntimeError(f"{kind} extraction of {cell}: ports {ports} != labels {labels}; "
                           f"see {work}/magic.log")
    out = out_dir / f"{cell}.spice"
    out.write_text(f"* whetra pex: {cell} from {gds.name}, Magic {kind}\n"
                   + canonical(spice.read_text()))
    return out


def canonical(text: str) -> str:
    """Magic writes the parasitic R and C lines in an order that changes from run to run;
    sort them (each element's two nodes in name order), renumber them, and drop zero-valued
    capacitors, so the same layout always gives the same netlist, byte for byte. A line with
    a trailing comment (Magic marks a floating node's capacitor `$ **FLOATING`, numbered apart
    from the others: left as it is, its name would repeat one of the renumbered ones and
    ngspice would refuse the netlist) is renumbered with the others, its comment kept."""
    head, elems, tail = [], {"R": [], "C": []}, []
    for line in text.splitlines():
        code, sep, comment = line.partition("$")
        tok = code.split()
        if len(tok) == 4 and tok[0][:1] in elems and tok[0][1:].isdigit():
            a, b = sorted(tok[1:3])
            if tok[0][0] == "C" and float(tok[3].rstrip("f") or 0) == 0.0:
                continue
            elems[tok[0][0]].append((a, b, tok[3], f" $ {comment.strip()}" if sep else ""))
        elif elems["R"] or elems["C"]:
            tail.append(line)
        else:
            head.append(line)
    body = [f"{k}{i} {a} {b} {v}{c}" for k in ("R", "C")
            for i, (a, b, v, c) in enumerate(sorted(elems[k]))]
    return "\n".join(head + body + tail) + "\n"


def op_points(netlist: Path, cell: str, biases: list[dict[str, float]], workdir: Path,
              corner: str = "mos_tt") -> list[dict[str, float]]:
    """DC operating points of the extracted `cell`, one per bias dict, in one ngspice run.

    Each bias maps port name -> volts (ports left out float, e.g. outputs). Returns, per bias,
    the voltage of every port. The kit's .spiceinit is copied into `workdir` (under build/).
    """
    netlist = Path(netlist).resolve()
    ports = subckt_ports(netlist.read_text(), cell)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    lines = [f"* DC operating points of {cell}", f".lib cornerMOSlv.lib {corner}",
             f".include {netlist}"]
    probes = []
    for i, bias in enumerate(biases):
        unknown = set(bias) - set(ports)
        if unknown:
            raise ValueError(f"not ports of {cell}: {sorted(unknown)}")
        nodes = [f"n{i}_{p}" for p in ports]
        lines.append(f"X{i} {' '.join(nodes)} {cell}")
        for p, v in bias.items():
            lines.append(f"V{i}_{p} n{i}_{p} 0 {v}")
        for p in ports:
            if p not in bias:     # keep floating outputs defined for the matrix
                lines.append(f"R{i}_{p} n{i}_{p} 0 1e12")
        probes += [(i, p) for p in ports]
    lines += [".control", "op"]
    lines += [f"print v(n{i}_{p})" for i, p in probes]
    lines += [".endc", ".end"]
    deck = workdir / f"{cell}_op.sp"
    deck.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL,
                       env={**os.environ, "PDK": PDK})
    (workdir / f"{cell}_op.log").write_text(r.stdout + r.stderr)
    vals = dict(re.findall(r"^v\((n\d+_\S+)\)\s*=\s*(\S+)", r.stdout, re.M | re.I))
    vals = {k.lower(): float(v) for k, v in vals.items()}
    out = []
    for i in range(len(biases)):
        try:
            out.append({p: vals[f"n{i}_{p}".lower()] for p in ports})
        except KeyError:
            raise RuntimeError(f"ngspice gave no operating point; see {workdir}/{cell}_op.log")
    return out


def _one(args):
    cell, gds, out, rc = args
    t0 = time.time()
    path = extract(cell, gds, out, rc)
    return cell, path, time.time() - t0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--gds", help="GDS file (one cell only); default build/gds/<cell>.gds")
    ap.add_argument("--out", help="output directory; default build/pex")
    ap.add_argument("--no-r", action="store_true", help="capacitance only (no extresist)")
    ap.add_argument("-j", type=int, default=2, help="parallel cells")
    a = ap.parse_args(argv)
    if a.gds and len(a.cells) != 1:
        ap.error("--gds takes one cell")
    jobs = [(c, a.gds, a.out, not a.no_r) for c in a.cells]
    with ProcessPoolExecutor(max_workers=max(1, a.j)) as ex:
        for cell, path, dt in ex.map(_one, jobs):
            print(f"{cell}: {path} ({dt:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
