"""Writes the structural Verilog of `mult<N>_asdc`, a signed N x N -> 2N multiplier of Whetra
ASD-CMOS cells (dual-rail), from the width N (4 for mult4; the same code makes mult8).

Architecture (docs/mult4.md):
- partial products a_i & b_j as asdc_and2_1; the Baugh-Wooley sign terms (exactly one of i, j
  the top bit) are their complements, i.e. the same cell with its output rails swapped; the
  constants 2^N and 2^(2N-1) are folded into the logic (a dual-rail constant would never go
  null): every gate is built through a constant-propagating builder, so an adder fed a 1
  becomes an XNOR2 / OR2, an inverter a rail swap;
- a Wallace tree of full adders (asdc_fasum_1 + asdc_facarry_1) and half adders
  (asdc_xor2_1 + asdc_and2_1), column by column, until two rows remain;
- a Kogge-Stone carry-lookahead final adder: generate / propagate per bit (and2 / xor2), the
  prefix of asdc_ao21_1 (G = P_hi & G_lo | G_hi) and asdc_and2_1 (P = P_hi & P_lo), sums xor2;
- an RREG cut (asdc_rreg_1 on every live signal) between the input half and the output half,
  and a layer of R cells (asdc_rcell_1) mid-block in each half; all on the block's RESET;
- asdc_buf_2 where a signal drives more than MAX_FANOUT input pins.
Ports: A_T[N-1:0] A_F[N-1:0] B_T[N-1:0] B_F[N-1:0] RESET P_T[2N-1:0] P_F[2N-1:0].
CLI: python demo/mult4/gen_netlist.py OUT.v [--width N] [--split]
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

MAX_FANOUT = 4          # input pins one cell output drives before a buffer is inserted

AND2, OR2, XOR2, AO21 = "asdc_and2_1", "asdc_or2_1", "asdc_xor2_1", "asdc_ao21_1"
FASUM, FACARRY, BUF = "asdc_fasum_1", "asdc_facarry_1", "asdc_buf_2"
RCELL, RREG = "asdc_rcell_1", "asdc_rreg_1"


@dataclass(frozen=True)
class Sig:
    """A dual-rail signal: the net pair <net>_T / <net>_F, complemented by swapping rails."""
    net: str
    inv: bool = False

    def __invert__(self):
        return Sig(self.net, not self.inv)

    def rails(self):
        t, f = f"{self.net}_T", f"{self.net}_F"
        return (f, t) if self.inv else (t, f)


ONE, ZERO = 1, 0          # constants: folded, never drawn


def _inv(x):
    return 1 - x if isinstance(x, int) else ~x


class Builder:
    """Cell instances and nets, with constants propagated through every gate."""

    def __init__(self):
        self.cells = []            # (cell, name, {pin: Sig | str})
        self.n = 0

    def net(self, hint="n"):
        self.n += 1
        return f"{hint}{self.n}"

    def cell(self, cell, ins: dict, outs: tuple[str, ...], extra=None):
        name = f"u{len(self.cells)}"
        sigs = tuple(Sig(self.net("w")) for _ in outs)
        self.cells.append((cell, name, dict(ins), dict(zip(outs, sigs)), dict(extra or {})))
        return sigs if len(sigs) > 1 else sigs[0]

    # --- gates with constant folding ----------------------------------------------------
    def and2(self, a, b):
        if ZERO in (a, b) and (isinstance(a, int) or isinstance(b, int)):
            if a == ZERO or b == ZERO:
                return ZERO
        if a == ONE:
            return b
        if b == ONE:
            return a
        return self.cell(AND2, {"A": a, "B": b}, ("Y",))

    def or2(self, a, b):
        if a == ONE or b == ONE:
            return ONE
        if a == ZERO:
            return b
        if b == ZERO:
            return a
        return self.cell(OR2, {"A": a, "B": b}, ("Y",))

    def xor2(self, a, b):
        if isinstance(a, int) and isinstance(b, int):
            return a ^ b
        if isinstance(a, int):
            a, b = b, a
        if isinstance(b, int):
            return _inv(a) if b else a
        return self.cell(XOR2, {"A": a, "B": b}, ("Y",))

    def ao21(self, a, b, c):
        """(a & b) | c"""
        if isinstance(a, int) or isinstance(b, int) or isinstance(c, int):
            return self.or2(self.and2(a, b), c)
        return self.cell(AO21, {"A": a, "B": b, "C": c}, ("Y",))

    def full_add(self, a, b, c):
        """(sum, carry) of three bits; constants among them fold the adder away."""
        k = sum(x for x in (a, b, c) if isinstance(x, int))
        sigs = [x for x in (a, b, c) if not isinstance(x, int)]
        if len(sigs) == 3:
            return (self.cell(FASUM, {"A": a, "B": b, "C": c}, ("Y",)),
                    self.cell(FACARRY, {"A": a, "B": b, "C": c}, ("Y",)))
        if len(sigs) == 2:
            x, y = sigs
            return self.half_add(x, y) if k == 0 else (_inv(self.xor2(x, y)), self.or2(x, y))
        if len(sigs) == 1:
            x = sigs[0]
            return {0: (x, ZERO), 1: (_inv(x), x), 2: (x, ONE)}[k]
        return k & 1, k >> 1

    def half_add(self, a, b):
        return self.xor2(a, b), self.and2(a, b)

    def layer(self, cell, columns, reset="RESET"):
        """An R-cell or RREG layer on every live signal of the columns (constants pass), its
        RESET pins on the net `reset`."""
        return [[self.cell(cell, {"A": x}, ("Y",), {"RESET": reset}) if not isinstance(x, int) else x
                 for x in col] for col in columns]


def partial_products(bld, a, b, n):
    """Columns of Baugh-Wooley partial products and folded constants, 2N columns."""
    cols = [[] for _ in range(2 * n)]
    for i in range(n):
        for j in range(n):
            p = bld.and2(a[i], b[j])
            cols[i + j].append(~p if (i == n - 1) != (j == n - 1) else p)
    cols[n].append(ONE)
    cols[2 * n - 1].append(ONE)
    return cols


def stage_target(h: int) -> int:
    """The height a Wallace stage reduces h rows to (rows grouped in threes: each group of
    three becomes two, the one or two rows left over pass): 8 -> 6 -> 4 -> 3 -> 2."""
    return 2 * (h // 3) + h % 3


def wallace_stage(bld, cols):
    """One Wallace stage: each column's bits in threes to full adders, a leftover pair to a
    half adder where the column holds more than two, the rest passed on; a column of two is
    also half-added where the carries from its right neighbour would otherwise lift it over
    the stage's target height (stage_target), so no carry ripples from stage to stage."""
    target = stage_target(height(cols))
    out = [[] for _ in cols]
    for k, col in enumerate(cols):
        ints = sum(x for x in col if isinstance(x, int))
        bits = [x for x in col if not isinstance(x, int)]
        if ints:                       # constants: folded into this column's first adder
            bits = [ints & 1] * (ints & 1) + bits
            if ints >> 1 and k + 1 < len(cols):
                out[k + 1].append(ONE)
        if len(bits) <= 2:
            if len(bits) == 2 and len(out[k]) + 2 > target:
                s, c = bld.half_add(*bits)
                out[k].append(s)
                if k + 1 < len(cols):
                    out[k + 1].append(c)
            else:
                out[k] += bits
            continue
        while len(bits) >= 3:
            s, c = bld.full_add(*bits[:3])
            bits = bits[3:]
            out[k].append(s)
            if k + 1 < len(cols):
                out[k + 1].append(c)
        if len(bits) == 2:
            s, c = bld.half_add(*bits)
            out[k].append(s)
            if k + 1 < len(cols):
                out[k + 1].append(c)
        else:
            out[k] += bits
    return [[x for x in col if x != ZERO] for col in out]


def height(cols):
    return max(len([x for x in c if not isinstance(x, int) or x]) for c in cols)


def final_adder(bld, cols):
    """Kogge-Stone sum of the last two rows, modulo 2^(number of columns)."""
    g, p = [], []
    for col in cols:
        x = col + [ZERO] * (2 - len(col))
        g.append(bld.and2(x[0], x[1]))
        p.append(bld.xor2(x[0], x[1]))
    n = len(cols)
    G, P = list(g), list(p)
    d = 1
    while d < n:
        nG, nP = list(G), list(P)
        for i in range(d, n):
            nG[i] = bld.ao21(P[i], G[i - d], G[i])
            nP[i] = bld.and2(P[i], P[i - d])
        G, P, d = nG, nP, 2 * d
    carries = [ZERO] + G[:-1]
    return [bld.xor2(p[i], carries[i]) for i in range(n)]


def build(n: int):
    bld = Builder()
    a = [Sig(f"A{i}") for i in range(n)]
    b = [Sig(f"B{i}") for i in range(n)]
    cols = partial_products(bld, a, b, n)
    stages = [cols]
    while height(stages[-1]) > 2:
        stages.append(wallace_stage(bld, stages[-1]))
    return bld, stages


RESETS = ("RESET", "RESET", "RESET")                  # one RESET: the block's protocol
SPLIT_RESETS = ("RESET_IN", "RESET_CUT", "RESET_OUT")   # the overlapped (two-half) operation


def build_with_cuts(n: int, resets=RESETS):
    """The multiplier with its R-cell and RREG layers: R cells after the partial products,
    the RREG cut after the middle Wallace stage, R cells before the final adder; their RESET
    pins on resets = (input half's R cells, the RREG cut, output half's R cells)."""
    bld = Builder()
    a = [Sig(f"A{i}") for i in range(n)]
    b = [Sig(f"B{i}") for i in range(n)]
    cols = partial_products(bld, a, b, n)
    cols = bld.layer(RCELL, cols, resets[0])        # input half, mid-block
    k = 0
    n_stages = len(build(n)[1]) - 1
    cut = max(1, n_stages // 2)
    while height(cols) > 2:
        cols = wallace_stage(bld, cols)
        k += 1
        if k == cut:
            cols = bld.layer(RREG, cols, resets[1])  # the cut between the halves
    cols = bld.layer(RCELL, cols, resets[2])        # output half, mid-block
    prod = final_adder(bld, cols)
    return bld, prod


def buffer_fanout(bld):
    """Insert asdc_buf_2 trees where a signal's net drives more than MAX_FANOUT input pins
    (counted per net: both rails of a signal load alike). Block inputs are buffered too."""
    loads = {}
    for k, (cell, name, ins, outs, extra) in enumerate(bld.cells):
        for pin, s in ins.items():
            if isinstance(s, Sig):
                loads.setdefault(s.net, []).append((k, pin))
    for net, users in loads.items():
        while len(users) > MAX_FANOUT:
            groups = [users[i:i + MAX_FANOUT] for i in range(0, len(users), MAX_FANOUT)]
            new_users = []
            for grp in groups:
                y = bld.cell(BUF, {"A": Sig(net)}, ("Y",))
                for k, pin in grp:
                    cell, name, ins, outs, extra = bld.cells[k]
                    ins[pin] = Sig(y.net, ins[pin].inv)
                new_users.append((len(bld.cells) - 1, "A"))
            users = new_users


def verilog(n: int, top: str | None = None, split: bool = False) -> str:
    """The block's structural Verilog; split: one RESET per layer (RESET_IN, RESET_CUT,
    RESET_OUT) for the overlapped operation of the two halves (docs/mult4.md)."""
    resets = SPLIT_RESETS if split else RESETS
    bld, prod = build_with_cuts(n, resets)
    buffer_fanout(bld)
    top = top or f"mult{n}_asdc" + ("_split" if split else "")
    rs = sorted(set(resets))
    L = [f"// {top}: signed {n}x{n} -> {2 * n} dual-rail multiplier of Whetra ASD-CMOS cells,",
         "// generated by demo/mult4/gen_netlist.py (do not edit).",
         f"module {top} (A_T, A_F, B_T, B_F, {', '.join(rs)}, P_T, P_F);",
         f"  input [{n - 1}:0] A_T, A_F, B_T, B_F;", f"  input {', '.join(rs)};",
         f"  output [{2 * n - 1}:0] P_T, P_F;"]
    wires = sorted({s.net for _, _, _, outs, _ in bld.cells for s in outs.values()},
                   key=lambda w: int(w[1:]))
    for i in range(0, len(wires), 8):
        L.append("  wire " + ", ".join(f"{w}_T, {w}_F" for w in wires[i:i + 8]) + ";")

    def rail(net_rail):
        """A_T3-style internal names -> the port bits."""
        base, r = net_rail.rsplit("_", 1)
        if base[0] in "AB" and base[1:].isdigit():
            return f"{base[0]}_{r}[{base[1:]}]"
        return net_rail

    for cell, name, ins, outs, extra in bld.cells:
        conn = []
        for pin, s in ins.items():
            t, f = s.rails()
            conn += [f".{pin}_T({rail(t)})", f".{pin}_F({rail(f)})"]
        conn += [f".{p}({v})" for p, v in extra.items()]
        for pin, s in outs.items():
            conn += [f".{pin}_T({s.net}_T)", f".{pin}_F({s.net}_F)"]
        L.append(f"  {cell} {name} ({', '.join(conn)});")
    for i, s in enumerate(prod):
        if isinstance(s, int):
            raise ValueError(f"product bit {i} is the constant {s}: it would never go null")
        t, f = s.rails()
        L += [f"  assign P_T[{i}] = {rail(t)};", f"  assign P_F[{i}] = {rail(f)};"]
    L.append("endmodule")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("--width", type=int, default=4)
    ap.add_argument("--split", action="store_true", help="one RESET per layer (overlapped operation)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog(a.width, split=a.split))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
