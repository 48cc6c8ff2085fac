"""Netlist recipes the damaged copies share (a CDL or an extracted netlist): drop the devices
of one type gated by one net, e.g. the RESET pull-downs of the R cell and RREG, or A_F's
pull-down of the d2s; or move them onto another gate net (regate_devices)."""
from pathlib import Path


def drop_devices_gated_by(netlist: Path, out: Path, gate: str, typ: str) -> Path:
    """Copy of the netlist without the M/X device lines of type `typ` (nmos / pmos) whose gate
    (second node; extracted names carry a `.tN` suffix) is `gate`."""
    kept, dropped = [], 0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "MmXx" and len(tok) > 5 and tok[2].split(".")[0] == gate \
                and typ in line:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise ValueError(f"recipe found no {typ} gated by {gate} in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    return out


def regate_devices(netlist: Path, out: Path, gate: str, typ: str, new_gate: str) -> Path:
    """Copy of the netlist whose M/X device lines of type `typ` gated by `gate` (as in
    drop_devices_gated_by) are gated by `new_gate` instead."""
    lines, moved = [], 0
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0][0] in "MmXx" and len(tok) > 5 and tok[2].split(".")[0] == gate \
                and typ in line:
            tok[2] = new_gate
            line = " ".join(tok)
            moved += 1
        lines.append(line)
    if not moved:
        raise ValueError(f"recipe found no {typ} gated by {gate} in {netlist}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
