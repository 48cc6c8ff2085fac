"""A netlist recipe the damaged copies share: drop the devices of one type gated by one net
(a CDL or an extracted netlist), e.g. the RESET pull-downs of the R cell and RREG, or A_F's
pull-down of the d2s."""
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
