"""Damaged copies for the characterisation and view checks, made at test time.

Each recipe writes a broken copy of a real input to a new path:
- swap_input_rails: a cell netlist with one input's true and false rails swapped inside
  the subcircuit (the functional check must fail on it);
- halve_delay: a Liberty file with one arc's delay table halved (the recheck must fail);
- set_pin_attr: a Liberty file with one pin attribute (a capacitance) set to a given value;
- set_entry: a Liberty file with one table entry set to a given value (a best case written
  where the worst belongs, or a value just past the recheck's tolerance);
- drop_table_values: a Liberty file whose first table lacks its values (sta must warn);
- swap_model_outputs: a Verilog model with its output rails swapped (the testbench must fail).
"""
import re
from pathlib import Path


def swap_input_rails(netlist: Path, cell: str, inp: str, out: Path) -> Path:
    """Swap nets <inp>_T and <inp>_F on every device line of `.subckt cell` (not the header,
    whose names are local: swapping them alone changes nothing)."""
    a, b = f"{inp}_T", f"{inp}_F"
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
        elif tok and tok[0].lower() == ".ends":
            inside = False
        elif inside and tok and not line.lstrip().startswith(("*", "+")):
            tok = [b if t == a else a if t == b else t for t in tok]
            line = " ".join(tok)
        lines.append(line)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    if text == Path(netlist).read_text() or a not in text:
        raise ValueError(f"recipe did not change {netlist}")
    out.write_text(text)
    return out


def _table_span(text: str, cell: str, out_pin: str, related: str, kind: str):
    """(start, end) of the values(...) text of one table of our Liberty format."""
    c = text.index(f"cell ({cell})")
    p = text.index(f"pin ({out_pin})", c)
    t = text.index(f'related_pin : "{related}";', p)
    k = text.index(f"{kind} (", t)
    v = text.index("values (", k)
    return v, text.index(");", v)


def halve_delay(lib: Path, out: Path, cell: str, out_pin: str, related: str,
                kind: str = "cell_rise") -> Path:
    """Copy of the Liberty file with every value of one delay table halved."""
    text = Path(lib).read_text()
    s, e = _table_span(text, cell, out_pin, related, kind)
    body = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group()) / 2:.5f}", text[s:e])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text[:s] + body + text[e:])
    return Path(out)


def set_entry(lib: Path, out: Path, cell: str, out_pin: str, related: str, kind: str,
              i: int, j: int, value: float) -> Path:
    """Copy of the Liberty file with entry [i][j] of one table set to `value` (ns)."""
    text = Path(lib).read_text()
    s, e = _table_span(text, cell, out_pin, related, kind)
    rows = re.findall(r'"([^"]*)"', text[s:e])
    vals = [r.split(", ") for r in rows]
    vals[i][j] = f"{value:.5f}"
    body = text[s:e]
    pos = 0
    for r, new in zip(rows, vals):
        a = body.index(f'"{r}"', pos)
        body = body[:a] + '"' + ", ".join(new) + '"' + body[a + len(r) + 2:]
        pos = a + 1
    if body == text[s:e]:
        raise ValueError("recipe did not change the table")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text[:s] + body + text[e:])
    return Path(out)


def set_pin_attr(lib: Path, out: Path, cell: str, pin: str, attr: str, value: float) -> Path:
    """Copy of the Liberty file with one pin's attribute (e.g. rise_capacitance) set to
    `value` (pF)."""
    text = Path(lib).read_text()
    c = text.index(f"cell ({cell})")
    p = text.index(f"pin ({pin})", c)
    a = text.index(f"      {attr} : ", p)
    e = text.index(";", a)
    new = text[:a] + f"      {attr} : {value:.6f}" + text[e:]
    if new == text:
        raise ValueError("recipe did not change the pin")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(new)
    return Path(out)


def drop_table_values(lib: Path, out: Path) -> Path:
    """Copy of the Liberty file whose first table has no `values`."""
    text = Path(lib).read_text()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text.replace("values (", "valuez (", 1))
    return Path(out)


def swap_model_outputs(verilog: Path, out: Path) -> Path:
    """Copy of the Verilog models with the two output rails' assignments swapped."""
    text = Path(verilog).read_text()
    new = re.sub(r"assign (\w+)_T = y\[(\d+)\];\n  assign (\w+)_F = y\[(\d+)\];",
                 r"assign \1_T = y[\4];\n  assign \3_F = y[\2];", text)
    if new == text:
        raise ValueError("recipe did not change the model")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(new)
    return Path(out)
