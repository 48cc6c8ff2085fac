"""Reads a Liberty file back into nested groups (enough for our own files): used by the
re-simulation check and the Verilog view to take table values from a written library."""
import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or
                (g.args and g.args[0] == name))]

    def __repr__(self):
        return f"Group({self.kind}, {self.args})"


def _unquote(t):
    return t[1:-1] if t.startswith('"') else t


def parse(text: str) -> Group:
    """Parse Liberty text; returns the top-level `library` group."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    toks = _TOKEN.findall(text)
    pos = 0
    root = Group("root", [])
    stack = [root]
    while pos < len(toks):
        t = toks[pos]
        if t == "}":
            stack.pop()
            pos += 1
            continue
        name = t
        pos += 1
        if toks[pos] == ":":
            val = toks[pos + 1]
            stack[-1].attrs[name] = _unquote(val)
            pos += 2
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            continue
        if toks[pos] == "(":
            args, pos = [], pos + 1
            while toks[pos] != ")":
                if toks[pos] != ",":
                    args.append(_unquote(toks[pos]))
                pos += 1
            pos += 1
            if pos < len(toks) and toks[pos] == "{":
                g = Group(name, args)
                stack[-1].groups.append(g)
                stack.append(g)
                pos += 1
            else:                      # complex attribute: name (args);
                stack[-1].attrs.setdefault(name, []).append(args)
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
            continue
        raise ValueError(f"Liberty parse error near token {pos}: {toks[pos - 1:pos + 3]}")
    return root.groups[0]


def numbers(s: str) -> list[float]:
    return [float(x) for x in s.replace(",", " ").split()]


def table(lib: Group, cell: str, out: str, related: str, kind: str):
    """(index_1, index_2, values rows) of table `kind` of the arc related -> out."""
    c = lib.find("cell", cell)[0]
    p = c.find("pin", out)[0]
    for t in p.find("timing"):
        # the first group of the arc holding `kind` (a domino's CLK arc is two groups:
        # rising_edge with the rise tables, falling_edge with the fall tables)
        if t.attrs.get("related_pin") == related and t.find(kind):
            g = t.find(kind)[0]
            i1 = numbers(g.attrs["index_1"][0][0])
            i2 = numbers(g.attrs["index_2"][0][0])
            rows = [numbers(r) for r in g.attrs["values"][0]]
            return i1, i2, rows
    raise KeyError(f"{cell}: no arc {related} -> {out}")


def read(path) -> Group:
    from pathlib import Path
    return parse(Path(path).read_text())
