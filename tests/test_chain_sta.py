"""The chain bench's second method (asdlib/chain/sta.py): the same chains timed by OpenSTA
from the committed Liberty (ours) and the kit's, against the ngspice figures of `make chain`.

Real: at tt and ss every chain, figure and stage of build/chain/<corner>.json lies within
asdlib.chain.sta.BAND of OpenSTA's and every kit chain's rise/fall balance within BALANCE (a
missing JSON fails, never skips: the Makefile runs `make chain` first); on that real JSON every
figure doubled or halved fails, and so does each kit chain whose edges differ by more than
15 % with rise and fall swapped; the two methods build the same chains (cells, side values,
the kit's pins and senses, the ASDDL rails that hold instead of nulling).

Planted, on synthetic JSON made from the real STA result (ratio 1 everywhere, passing):
a figure doubled or halved fails, per term (eval T, eval F, null T, null F, kit rise, kit
fall); rise and fall swapped fails where the two differ (ours: eval for null, by the band;
the kit: by the balance of its two edges' ratios, on planted values and on every real kit
chain whose edges differ by more than SWAP); a worst figure given as the minimum fails; one
stage off (the rest and the mean within the band) fails, per term; a figure that is not the
mean of its stages fails; the whole JSON scaled just inside either end of the band passes,
just outside fails, and the same for the kit's balance band; a rail one method finds holding
and the other nulling fails.
Errors, never a pass: the JSON missing, garbled, of another corner, a chain missing or extra,
a figure or the stages missing or not a number; sta on a Liberty file that does not exist, on
a Liberty without the chain's cells, sta crashing (a stand-in `sta` that kills itself), and
its output damaged (a stray line, a path missing, cut short, an edge flipped, a stage
missing, a number garbled, a time not the sum of its delays, a stage output without its
wire load).
"""
import copy
import json
import os
import stat
import subprocess
import sys

import pytest

from asdlib import ROOT
from asdlib.chain import sta as S
from asdlib.corners import CI_CORNERS

LO, HI = S.BAND
BLO, BHI = S.BALANCE
TERMS = [  # (chain, figure path in the JSON, stages path, worst key)
    ("asdc_and2_1", ("eval_ps", "T"), ("eval", "T"), "eval_worst_ps"),
    ("asdc_xor2_1", ("eval_ps", "F"), ("eval", "F"), "eval_worst_ps"),
    ("asdd_and2_1", ("null_ps", "T"), ("null", "T"), "null_worst_ps"),
    ("asdc_or2_1", ("null_ps", "F"), ("null", "F"), "null_worst_ps"),
    ("sg13g2_nand2_1", ("rise_ps",), ("rise",), "worst_ps"),
    ("sg13g2_or2_1", ("fall_ps",), ("fall",), "worst_ps"),
]
TERM_IDS = [f"{c}-{'.'.join(f)}" for c, f, _, _ in TERMS]
STAGE_OFF = 1.1 / LO            # one stage this much slower in ngspice: just past the band
# the kit's rise / fall planted this far apart: a swap moves the balance by its square, out
SWAP = 1.1 * max(BHI, 1 / BLO) ** 0.5


# --- the STA results (real) ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def sta(tmp_path_factory):
    """{corner: OpenSTA's chain figures} at CI's corners."""
    return {c: S.run(c, work=tmp_path_factory.mktemp(f"chain_sta_{c}")) for c in CI_CORNERS}


def spice_json(corner: str) -> dict:
    path = S.SPICE_DIR / f"{corner}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: the ngspice chain bench (`make chain`) writes it, and "
                    "`make test` runs it first; this check does not pass without it")
    return S.load_spice(path, corner)


# --- the real check -----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CI_CORNERS)
def test_real_chains_agree_within_the_band(sta, corner):
    rows = S.compare(sta[corner], spice_json(corner))
    print(S.check_table(rows))
    bad = [r for r in rows if not r.ok]
    assert not bad, "sta/spice outside the band:\n" + "\n".join(r.line() for r in bad)
    # every chain and figure was compared, every stage 2..6 of each
    n_ours = sum(1 for f in sta[corner]["chains"].values() if f["kind"] == "ours")
    assert n_ours >= 12 and len(sta[corner]["chains"]) == n_ours + len(S.KIT_CHAINS)


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_real_check_cli(corner):
    spice_json(corner)
    p = subprocess.run([sys.executable, "-m", "asdlib.chain.sta", "--corner", corner,
                        "--check", str(S.SPICE_DIR)], cwd=ROOT, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-4000:] + p.stderr[-3000:]
    assert "FAIL" not in p.stdout and f"corner {corner}:" in p.stdout


def _terms_of(f: dict) -> list[tuple]:
    if f["kind"] == "kit":
        return [(("rise_ps",), ("rise",), "worst_ps"), (("fall_ps",), ("fall",), "worst_ps")]
    return [((f"{t}_ps", r), (t, r), f"{t}_worst_ps") for t in ("eval", "null") for r in "TF"
            if f[f"{t}_ps"][r] is not None]


@pytest.mark.parametrize("corner", CI_CORNERS)
def test_real_json_planted(sta, corner):
    """On the real ngspice JSON: every figure of every chain doubled, and halved, fails; each
    kit chain whose edges differ by more than 15 % fails with rise and fall swapped."""
    real = spice_json(corner)
    for cell, f in real["chains"].items():
        for fpath, spath, wkey in _terms_of(f):
            for factor in (2.0, 0.5):
                d = copy.deepcopy(real)
                set_term(d, cell, fpath, spath, wkey, factor)
                assert (cell, fig_name(fpath)) in failing(S.compare(sta[corner], d)), \
                    (cell, fpath, factor)
        if f["kind"] == "kit" and max(f["rise_ps"], f["fall_ps"]) > 1.15 * min(
                f["rise_ps"], f["fall_ps"]):
            d = swap_kit(copy.deepcopy(real), cell)
            assert (cell, "rise/fall balance") in failing(S.compare(sta[corner], d)), cell


def test_same_chains_as_the_ngspice_bench():
    """The chain definitions of the two methods agree (the bench's own, asdlib.chain)."""
    import asdlib.chain as B
    from asdlib.chain import bench
    chs = S.chains()
    ours, _ = B.chained_cells(S.makefile_cells())
    assert [c.cell for c in chs["ours"]] == list(ours)
    for ch in chs["ours"]:
        want = {f"{n}_{r}": v for n, val in B.NONCONTROLLING[B.function(ch.cell)].items()
                for r, v in zip("TF", (val, 1 - val))}
        assert ch.ties == want, ch.cell
        holds = set(bench.null_holds(ch.cell))
        assert set("TF") - set(ch.null_rails) == holds, ch.cell
    assert [c.cell for c in chs["kit"]] == list(B.KIT_CHAINS)
    for ch in chs["kit"]:
        k = B.KIT_CHAINS[ch.cell]
        assert (ch.path_in, ch.outs, ch.ties, ch.inverting) == \
            ((k.path,), (k.out,), dict(k.sides), k.inverting), ch.cell


# --- synthetic JSON -----------------------------------------------------------------------------
def synthetic(res: dict) -> dict:
    """The ngspice JSON as the bench writes it, with OpenSTA's own numbers (ratio 1)."""
    return copy.deepcopy(res)


def failing(rows) -> set:
    return {(r.chain, r.figure) for r in rows if not r.ok}


def fig_name(fpath) -> str:
    return ".".join(fpath)


def set_term(d: dict, cell: str, fpath, spath, wkey, factor=1.0, stage=None):
    """Scale a term (its stages and its mean; or one stage alone) by factor, and recompute
    the mean and the worst from it as the bench does (so only the band can catch it)."""
    ch = d["chains"][cell]
    st = ch["stages"]
    for k in spath[:-1]:
        st = st[k]
    vals = st[spath[-1]]
    ks = [stage] if stage else range(1, S.STAGES + 1)
    for k in ks:
        vals[k - 1] *= factor
    mean = sum(vals[k - 1] for k in S.FIGURE_STAGES) / len(S.FIGURE_STAGES)
    if len(fpath) == 2:
        ch[fpath[0]][fpath[1]] = mean
        ch[wkey] = max(v for v in ch[fpath[0]].values() if v is not None)
    else:
        ch[fpath[0]] = mean
        ch[wkey] = max(ch["rise_ps"], ch["fall_ps"])


@pytest.fixture(scope="module")
def tt(sta):
    return sta["tt"]


def test_synthetic_identity_passes(tt):
    rows = S.compare(tt, synthetic(tt))
    assert rows and all(r.ok for r in rows)
    # every chain has its figure rows and its stage rows
    for cell, f in tt["chains"].items():
        names = {r.figure for r in rows if r.chain == cell}
        terms = [t for t in (["eval_ps.T", "eval_ps.F", "null_ps.T", "null_ps.F"]
                             if f["kind"] == "ours" else ["rise_ps", "fall_ps"])
                 if f["kind"] == "kit" or f[t.split(".")[0]][t[-1]] is not None]
        for t in terms:
            assert t in names and all(f"{t} stage {k}" in names for k in S.FIGURE_STAGES)


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.parametrize("cell,fpath,spath,wkey", TERMS, ids=TERM_IDS)
def test_a_figure_off_by_2_fails(tt, cell, fpath, spath, wkey, factor):
    d = synthetic(tt)
    set_term(d, cell, fpath, spath, wkey, factor)
    bad = failing(S.compare(tt, d))
    assert (cell, fig_name(fpath)) in bad
    assert {c for c, _ in bad} == {cell}


@pytest.mark.parametrize("cell,fpath,spath,wkey", TERMS, ids=TERM_IDS)
def test_one_stage_off_fails(tt, cell, fpath, spath, wkey):
    """One stage STAGE_OFF x (outside the band; its mean moves a fifth of that, inside):
    the stage's row fails."""
    d = synthetic(tt)
    set_term(d, cell, fpath, spath, wkey, STAGE_OFF, stage=4)
    rows = S.compare(tt, d)
    bad = failing(rows)
    assert bad == {(cell, f"{fig_name(fpath)} stage 4")}, bad
    mean_row = [r for r in rows if r.chain == cell and r.figure == fig_name(fpath)]
    assert len(mean_row) == 1 and mean_row[0].ok          # the mean alone would pass


@pytest.mark.parametrize("cell,fpath,spath,wkey", TERMS, ids=TERM_IDS)
def test_a_mean_not_of_its_stages_fails(tt, cell, fpath, spath, wkey):
    d = synthetic(tt)
    ch = d["chains"][cell]
    if len(fpath) == 2:
        ch[fpath[0]][fpath[1]] *= 1.05
    else:
        ch[fpath[0]] *= 1.05
    assert (cell, f"{fig_name(fpath)} == mean") in failing(S.compare(tt, d))


def test_ours_eval_and_null_swapped_fails(tt):
    """Ours: the evaluation (rise) figure given for the null (fall) and back, every chain and
    rail that nulls (null and eval differ by more than either end of the band allows)."""
    n = 0
    for cell, f in tt["chains"].items():
        if f["kind"] != "ours":
            continue
        for r in "TF":
            if f["null_ps"][r] is None:
                continue
            assert f["null_ps"][r] / f["eval_ps"][r] > max(HI, 1 / LO), (cell, r)   # differ
            d = synthetic(tt)
            ch = d["chains"][cell]
            ch["eval_ps"][r], ch["null_ps"][r] = ch["null_ps"][r], ch["eval_ps"][r]
            st = ch["stages"]
            st["eval"][r], st["null"][r] = st["null"][r], st["eval"][r]
            for t in ("eval", "null"):
                ch[f"{t}_worst_ps"] = max(v for v in ch[f"{t}_ps"].values() if v is not None)
            bad = failing(S.compare(tt, d))
            assert {(cell, f"eval_ps.{r}"), (cell, f"null_ps.{r}")} <= bad, (cell, r)
            n += 1
    assert n >= 18


def kit_only(res: dict, cell: str, rise: float, fall: float) -> dict:
    """A one-chain result of the kit cell with flat stages (rise, fall ps)."""
    return {"corner": res["corner"], "chains": {cell: {
        "kind": "kit", "rise_ps": rise, "fall_ps": fall, "worst_ps": max(rise, fall),
        "stages": {"rise": [rise] * S.STAGES, "fall": [fall] * S.STAGES}}}}


def swap_kit(d: dict, cell: str) -> dict:
    ch = d["chains"][cell]
    ch["rise_ps"], ch["fall_ps"] = ch["fall_ps"], ch["rise_ps"]
    ch["stages"]["rise"], ch["stages"]["fall"] = ch["stages"]["fall"], ch["stages"]["rise"]
    return d


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_kit_rise_and_fall_swapped_fails(tt, first):
    """Planted where the two differ (SWAP, within the figure band, beyond the balance band's
    square root): the swap fails on the balance, the unswapped passes."""
    cell = "sg13g2_or2_1"
    r, f = (100.0, 100.0 * SWAP) if first == "rise" else (100.0 * SWAP, 100.0)
    s = kit_only(tt, cell, r, f)
    assert all(x.ok for x in S.compare(s, kit_only(tt, cell, r, f)))
    bad = failing(S.compare(s, kit_only(tt, cell, f, r)))
    assert bad == {(cell, "rise/fall balance")}, bad


def test_real_kit_chains_rise_and_fall_swapped_fail(tt):
    """Every real kit chain whose two edges differ by more than SWAP: swapped, it fails."""
    swapped = [c for c, f in tt["chains"].items() if f["kind"] == "kit"
               and max(f["rise_ps"], f["fall_ps"]) > SWAP * min(f["rise_ps"], f["fall_ps"])]
    assert len(swapped) >= 4, swapped            # nand2_1, and2_1, and2_2, or2_1, xor2_1
    for cell in swapped:
        assert (cell, "rise/fall balance") in failing(S.compare(tt, swap_kit(synthetic(tt), cell)))


@pytest.mark.parametrize("cell,wkey,parts", [
    ("asdc_and2_1", "null_worst_ps", ("null_ps", "T", "F")),
    ("asdd_facarry_1", "eval_worst_ps", ("eval_ps", "T", "F")),
    ("sg13g2_or2_1", "worst_ps", None)])
def test_worst_given_as_the_minimum_fails(tt, cell, wkey, parts):
    d = synthetic(tt)
    ch = d["chains"][cell]
    vals = [ch[parts[0]][r] for r in parts[1:]] if parts else [ch["rise_ps"], ch["fall_ps"]]
    assert max(vals) > min(vals) * 1.02                   # they differ
    ch[wkey] = min(vals)
    assert (cell, f"{wkey} == max") in failing(S.compare(tt, d))
    if max(vals) > min(vals) * HI / LO:                   # and the band catches it too
        assert (cell, wkey) in failing(S.compare(tt, d))


def scaled(res: dict, ratio: float) -> dict:
    """The JSON with every figure and stage = OpenSTA's / ratio (sta/spice = ratio)."""
    d = synthetic(res)
    for ch in d["chains"].values():
        for k, v in list(ch.items()):
            if k.endswith("_ps"):
                ch[k] = ({r: (None if x is None else x / ratio) for r, x in v.items()}
                         if isinstance(v, dict) else v / ratio)
        st = ch["stages"]
        for k, v in st.items():
            if isinstance(v, dict):
                st[k] = {r: (None if x is None else [y / ratio for y in x]) for r, x in v.items()}
            else:
                st[k] = [y / ratio for y in v]
    return d


@pytest.mark.parametrize("ratio,passes", [
    (LO * 1.002, True), (LO * 0.998, False), (HI * 0.998, True), (HI * 1.002, False)],
    ids=["just-inside-low", "just-outside-low", "just-inside-high", "just-outside-high"])
def test_band_edges(tt, ratio, passes):
    rows = S.compare(tt, scaled(tt, ratio))
    assert all(r.ok for r in rows) if passes else all(
        not r.ok for r in rows if r.ratio is not None and "balance" not in r.figure)


@pytest.mark.parametrize("balance,passes", [
    (BLO * 1.002, True), (BLO * 0.998, False), (BHI * 0.998, True), (BHI * 1.002, False)],
    ids=["just-inside-low", "just-outside-low", "just-inside-high", "just-outside-high"])
def test_balance_edges(tt, balance, passes):
    """The kit's rise ratio over its fall ratio just inside / outside BALANCE (each ratio
    itself well inside BAND)."""
    cell = "sg13g2_and2_1"
    s = kit_only(tt, cell, 100.0, 100.0)
    rows = S.compare(s, kit_only(tt, cell, 100.0 / balance ** 0.5, 100.0 * balance ** 0.5))
    assert all(r.ok for r in rows if "balance" not in r.figure)
    assert [r.ok for r in rows if "balance" in r.figure] == [passes]


def test_holding_rail_disagreement_fails(tt):
    # ngspice gives a null figure for a rail OpenSTA finds holding (asdd_and2_1's Y_F)
    d = synthetic(tt)
    ch = d["chains"]["asdd_and2_1"]
    assert ch["null_ps"]["F"] is None
    ch["null_ps"]["F"] = ch["null_ps"]["T"]
    ch["stages"]["null"]["F"] = list(ch["stages"]["null"]["T"])
    assert ("asdd_and2_1", "null_ps.F") in failing(S.compare(tt, d))
    # ngspice finds holding a rail OpenSTA times (asdc_and2_1's Y_F)
    d = synthetic(tt)
    ch = d["chains"]["asdc_and2_1"]
    ch["null_ps"]["F"], ch["stages"]["null"]["F"] = None, None
    ch["null_worst_ps"] = ch["null_ps"]["T"]
    assert ("asdc_and2_1", "null_ps.F") in failing(S.compare(tt, d))


# --- errors ------------------------------------------------------------------------------------
def write(tmp_path, corner: str, data) -> "os.PathLike":
    p = tmp_path / f"{corner}.json"
    p.write_text(data if isinstance(data, str) else json.dumps(data))
    return tmp_path


def test_missing_and_garbled_json_are_errors(tt, tmp_path):
    with pytest.raises(S.ChainCheckError, match="missing"):
        S.check("tt", tmp_path, sta=tt)
    for text in ("{not json", "", "[]", '{"corner": "tt"}', json.dumps({"corner": "ss",
                                                                        "chains": {}})):
        with pytest.raises(S.ChainCheckError):
            S.check("tt", write(tmp_path, "tt", text), sta=tt)


@pytest.mark.parametrize("damage", [
    "chain missing", "chain extra", "kind", "figure missing", "figure text", "figure zero",
    "figure NaN", "stages missing", "stages short", "stage text", "worst missing",
    "rail missing", "figure None, stages given"])
def test_malformed_json_is_an_error(tt, tmp_path, damage):
    d = synthetic(tt)
    ch = d["chains"]
    a, k = ch["asdc_and2_1"], ch["sg13g2_nand2_1"]
    if damage == "chain missing":
        del ch["sg13g2_xnor2_1"]
    elif damage == "chain extra":
        ch["sg13g2_nor2_1"] = copy.deepcopy(k)
    elif damage == "kind":
        k["kind"] = "ours"
    elif damage == "figure missing":
        del k["fall_ps"]
    elif damage == "figure text":
        a["eval_ps"]["T"] = "101"
    elif damage == "figure zero":
        k["rise_ps"] = 0
    elif damage == "figure NaN":
        k["rise_ps"] = float("nan")
    elif damage == "stages missing":
        del a["stages"]
    elif damage == "stages short":
        a["stages"]["eval"]["T"] = a["stages"]["eval"]["T"][:5]
    elif damage == "stage text":
        k["stages"]["fall"][3] = None
    elif damage == "worst missing":
        del a["null_worst_ps"]
    elif damage == "rail missing":
        del a["eval_ps"]["F"]
    elif damage == "figure None, stages given":
        a["null_ps"]["F"] = None
    path = write(tmp_path, "tt", json.dumps(d, allow_nan=True))
    with pytest.raises(S.ChainCheckError):
        S.check("tt", path, sta=tt)


def test_cli_garbled_json_is_not_a_pass(tmp_path):
    write(tmp_path, "tt", "{garbled")
    p = subprocess.run([sys.executable, "-m", "asdlib.chain.sta", "--corner", "tt", "--check",
                        str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and "not JSON" in p.stderr, p.stdout + p.stderr


def test_cli_out_of_band_exits_1(tt, tmp_path):
    d = synthetic(tt)
    set_term(d, *TERMS[0], factor=2.0)
    write(tmp_path, "tt", d)
    p = subprocess.run([sys.executable, "-m", "asdlib.chain.sta", "--corner", "tt", "--check",
                        str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 1 and "FAIL" in p.stdout, p.stdout[-3000:] + p.stderr


def test_sta_on_a_missing_liberty_is_an_error(tmp_path):
    with pytest.raises(S.StaChainError, match="sta failed"):
        S.run("tt", libs={"ours": tmp_path / "nokit_typ.lib"}, work=tmp_path / "w")


def test_sta_on_a_liberty_without_the_cells_is_an_error(tmp_path):
    """Our chains read against the kit's Liberty: no cell of ours there."""
    with pytest.raises(S.StaChainError, match="asdc_and2_1 not found"):
        S.run("tt", libs={"ours": S.liberty("tt", "kit")}, work=tmp_path / "w")


def test_sta_crash_is_an_error(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "sta"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Delay Time Description'\nkill -SEGV $$\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(S.StaChainError, match="sta failed"):
        S.run("tt", work=tmp_path / "w")


@pytest.fixture(scope="module")
def kit_out(tmp_path_factory):
    """A real sta output of the kit chains at tt, and the chains."""
    chs = S.chains()["kit"]
    out = S.raw(chs, S.liberty("tt", "kit"), tmp_path_factory.mktemp("kit_out"))
    S.parse(out, chs)                                    # undamaged: parses
    return out, chs


def _replace_once(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("damage", [
    "stray line", "path missing", "cut short", "edge flipped", "stage missing", "number",
    "time not the sum", "no load"])
def test_damaged_sta_output_is_an_error(kit_out, damage):
    out, chs = kit_out
    lines = out.splitlines()
    mark = "PATH sg13g2_and2_1 X rise"
    i = lines.index(mark)
    s7 = "sg13g2_and2_1__s7/X (sg13g2_and2_1)"
    if damage == "stray line":
        lines.insert(i + 5, "Warning: something the parser does not know")
    elif damage == "path missing":
        j = lines.index("PATH sg13g2_and2_1 X fall")
        del lines[i:j]
    elif damage == "cut short":
        lines = lines[:i + 6]
    elif damage == "edge flipped":
        j = next(n for n in range(i, len(lines)) if lines[n].endswith(s7))
        lines[j] = lines[j].replace(" ^ ", " v ")
    elif damage == "stage missing":
        j = next(n for n in range(i, len(lines)) if "__s3/X " in lines[n])
        del lines[j - 1:j + 1]
    elif damage == "number":
        j = next(n for n in range(i, len(lines)) if lines[n].endswith(s7))
        lines[j] = lines[j].replace(".", ",", 1)
    elif damage == "time not the sum":
        j = next(n for n in range(i, len(lines)) if lines[n].endswith(s7))
        f = lines[j].split()
        lines[j] = _replace_once(lines[j], f[-4], f"{float(f[-4]) + 0.01:.5f}")
    elif damage == "no load":
        j = next(n for n in range(i, len(lines)) if "__s3/X " in lines[n])
        f = lines[j].split()
        lines[j] = _replace_once(lines[j], f[0], f"{S.LOAD_PF:.5f}")
    with pytest.raises(S.StaChainError):
        S.parse("\n".join(lines) + "\n", chs)
