"""Reads a structural Verilog netlist of library cells (one module, named connections) and the
pins of library cells from their LEF. Shared by the pipeline checks and the lab-7 grader; it
reads what a learner may write by hand, so every construct it cannot read is an error that
names the statement, never a guess."""
import re


class NetlistError(Exception):
    pass


def _strip(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)


def _net(expr):
    """One bit: 'a', 'a[3]', '\\esc ' -> canonical name; anything else is an error."""
    e = expr.strip()
    if e.startswith("\\"):
        return e[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*(\[\s*(\d+)\s*\])?", e)
    if not m:
        raise NetlistError(f"not a single net or bit: '{e}' (write one bit per pin, e.g. a[3])")
    return m.group(1) + (f"[{m.group(3)}]" if m.group(2) else "")


def _bits(rng, name):
    if not rng:
        return [name]
    hi, lo = (int(x) for x in re.findall(r"\d+", rng))
    return [f"{name}[{i}]" for i in range(min(hi, lo), max(hi, lo) + 1)]


class Netlist:
    """ports: {bit: 'input'|'output'}; buses: {name: [bits]}; insts: [(master, name, {pin: net})]
    with nets resolved through assign statements to one canonical name."""

    def __init__(self, path, top=None):
        self.path = path
        text = _strip(open(path).read())
        mods = re.findall(r"\bmodule\s+([\w$]+)\s*(\(.*?\))?\s*;(.*?)\bendmodule", text, flags=re.S)
        if not mods:
            raise NetlistError(f"{path}: no module ... endmodule")
        if top:
            mods = [m for m in mods if m[0] == top]
            if not mods:
                raise NetlistError(f"{path}: no module named {top}")
        if len(mods) > 1:
            raise NetlistError(f"{path}: {len(mods)} modules; a candidate is one flat module")
        self.top, header, body = mods[0]
        self.ports, self.buses, self.insts = {}, {}, []
        alias = {}
        # ANSI header declarations ("input [3:0] a, b") and plain port lists alike.
        self._decls(header.strip()[1:-1] if header else "", allow_plain=True)
        for st in body.split(";"):
            st = " ".join(st.split())
            if not st:
                continue
            if re.match(r"(input|output|inout)\b", st):
                self._decls(st, allow_plain=False)
            elif re.match(r"(wire|supply0|supply1|tri)\b", st):
                continue
            elif st.startswith("assign "):
                m = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", st)
                if not m:
                    raise NetlistError(f"{path}: cannot read '{st}'")
                alias[_net(m.group(1))] = _net(m.group(2))
            else:
                m = re.fullmatch(r"([\w$]+)\s+(#\s*\(.*?\)\s*)?(\\\S+|[\w$]+(\s*\[\d+\])?)\s*\((.*)\)", st)
                if not m:
                    raise NetlistError(f"{path}: cannot read statement '{st[:80]}'")
                conns = {}
                body_c = m.group(5).strip()
                for part in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", body_c):
                    conns[part[0]] = part[1].strip()
                if body_c and not conns:
                    raise NetlistError(f"{path}: instance {m.group(3)} uses positional connections; "
                                       "name every pin (.A(net))")
                self.insts.append((m.group(1), m.group(3).lstrip("\\").strip(), conns))

        def canon(n):
            seen = set()
            while n in alias and n not in seen:
                seen.add(n)
                n = alias[n]
            return n
        self.alias = {k: canon(k) for k in alias}
        for i, (master, name, conns) in enumerate(self.insts):
            self.insts[i] = (master, name, {p: (canon(_net(n)) if n else "") for p, n in conns.items()})

    def _decls(self, text, allow_plain):
        direction, rng = None, None
        for item in [t.strip() for t in text.split(",") if t.strip()]:
            m = re.fullmatch(r"(input|output|inout)\s*(wire\s*)?(\[\s*\d+\s*:\s*\d+\s*\])?\s*(.+)", item)
            if m:
                direction, rng, name = m.group(1), m.group(3), m.group(4)
            elif direction:
                name = item
            elif allow_plain:
                continue  # a plain port list: the body declares the directions
            else:
                raise NetlistError(f"{self.path}: cannot read declaration '{item}'")
            name = name.strip()
            bits = _bits(rng, name)
            self.buses[name] = bits
            for b in bits:
                self.ports[b] = direction

    def canon(self, n):
        return self.alias.get(n, n)


def lef_pins(path):
    """{macro: {pin: (direction, use)}} from a LEF file."""
    pins, macro, pin = {}, None, None
    for line in open(path):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
            pins[macro] = {}
        elif t[0] == "PIN" and macro:
            pin = t[1]
            pins[macro][pin] = ["", "SIGNAL"]
        elif t[0] == "DIRECTION" and macro and pin:
            pins[macro][pin][0] = t[1]
        elif t[0] == "USE" and macro and pin:
            pins[macro][pin][1] = t[1]
        elif t[0] == "END" and len(t) > 1:
            if t[1] == pin:
                pin = None
            elif t[1] == macro:
                macro = None
    return {m: {p: tuple(v) for p, v in ps.items()} for m, ps in pins.items()}
