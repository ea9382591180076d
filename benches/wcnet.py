"""Netlist handling for the command benches: wc_core as signoff hands it over, either the hierarchical
schematic (wc_core instantiating the loops and the OA) or the flat extracted subcircuit (the schematic's
port order and net names, x1/n written x1_n, devices renumbered).

flat_core() expands wc_core into one flat list of elements whatever its form: a child's internal net n of
instance x1 becomes x1_n, as extraction writes it, so the same net names reach the benches either way.
The OA's instance name and the core net on its output come from the schematic (cells/wc_core.spice), whose
names the extracted netlist keeps; no device name inside the loops or the OA is used.

break_at_oa_output() moves the OA's side of the output node (every element with a terminal on that node and
one on a net inside the OA, such as the second stage, the output pfet and the Miller capacitor) onto a new
node VOA_STAB, joined to VOUT by a 0 V source VSTAB, with a 0 A source ISTAB into VOUT: the break of the
whole loop (both loops and the OA meet only at VOUT) for Middlebrook's double injection.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class NetlistError(RuntimeError):
    """The netlist does not have what a bench needs: the bench must fail."""


@dataclass
class Element:
    name: str                 # lower case, unique in the flat core
    kind: str                 # first letter: x (kit device or subcircuit), c, r, v, ...
    nets: list                # lower case
    model: str = ""           # subcircuit or model name, lower case ("" for c, r with a value)
    rest: str = ""            # parameters and values, as written
    path: str = ""            # instance path in the flat core (the element's name)

    def line(self):
        parts = [self.name] + self.nets + ([self.model] if self.model else []) + ([self.rest] if self.rest else [])
        return " ".join(parts)


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)
    params: str = ""


def logical_lines(text):
    """Lines with continuations joined and comments removed (full-line '*', inline '$' and ';')."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line with nothing to continue")
            out[-1] += " " + line[1:]
            continue
        out.append(line)
    cleaned = []
    for line in out:
        line = re.split(r"\s\$|;", line)[0].strip()
        if line:
            cleaned.append(line)
    return cleaned


def subckts(text):
    """{name: Subckt} of every .subckt block in the text (lower-case names)."""
    found, cur = {}, None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"nested .subckt in {cur.name}")
            tok = line.split()
            if len(tok) < 2:
                raise NetlistError(f"bad .subckt line: {line}")
            ports, params = [], []
            for t in tok[2:]:
                (params if "=" in t or t.lower() == "params:" else ports).append(t)
            cur = Subckt(tok[1].lower(), [p.lower() for p in ports], params=" ".join(params))
        elif low.startswith(".ends"):
            if cur is None:
                raise NetlistError(".ends without .subckt")
            found[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.lines.append(line)
    if cur is not None:
        raise NetlistError(f".subckt {cur.name} has no .ends")
    return found


NODES = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "b": 2}


def parse_element(line, known):
    """An element line as an Element; known: the subcircuit names defined in the netlist (an X line calling
    another name is a leaf, a kit device)."""
    tok = line.split()
    name = tok[0].lower()
    kind = name[0]
    if kind == "x":
        k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        if k < 3:
            raise NetlistError(f"subcircuit call without nodes: {line}")
        return Element(name, kind, [t.lower() for t in tok[1:k - 1]], tok[k - 1].lower(), " ".join(tok[k:]))
    if kind not in NODES:
        raise NetlistError(f"element kind '{kind}' not handled: {line}")
    n = NODES[kind]
    if len(tok) < n + 1:
        raise NetlistError(f"too few nodes: {line}")
    if kind == "m" or (kind in "cr" and len(tok) > n + 1 and not re.match(r"^[-+0-9.{]", tok[n + 1])):
        return Element(name, kind, [t.lower() for t in tok[1:n + 1]], tok[n + 1].lower(), " ".join(tok[n + 2:]))
    return Element(name, kind, [t.lower() for t in tok[1:n + 1]], "", " ".join(tok[n + 1:]))


def flat_core(text, core="wc_core"):
    """(ports, [Element]) of the named core, expanded to one level. A child's internal net n of instance x1
    becomes x1_n; a child's element e becomes <kind letter>x1_e."""
    subs = subckts(text)
    if core not in subs:
        raise NetlistError(f"no .subckt {core} in the netlist")
    known = set(subs)

    def expand(sub, netmap, prefix, depth):
        if depth > 8:
            raise NetlistError(f"subcircuits nested too deep at {prefix}")
        if sub.params:
            raise NetlistError(f".subckt {sub.name} has parameters ({sub.params}); flattening it is not supported")
        out = []
        for line in sub.lines:
            if line.startswith("."):
                if line.lower().startswith((".param", ".model", ".include", ".lib")):
                    raise NetlistError(f"{line.split()[0]} inside .subckt {sub.name}: not supported")
                continue
            el = parse_element(line, known)

            def net(n):
                if n in ("0", "gnd"):
                    return n
                return netmap.get(n, f"{prefix}{n}")

            el.nets = [net(n) for n in el.nets]
            if el.kind == "x" and el.model in known:
                child = subs[el.model]
                if len(child.ports) != len(el.nets):
                    raise NetlistError(f"{el.name} calls {child.name} with {len(el.nets)} nodes, "
                                       f"it has {len(child.ports)} ports")
                out += expand(child, dict(zip(child.ports, el.nets)), f"{prefix}{el.name}_", depth + 1)
            else:
                el.name = el.name if not prefix else f"{el.kind}{prefix}{el.name}"
                out.append(el)
        return out

    top = subs[core]
    elements = expand(top, {p: p for p in top.ports}, "", 0)
    names = [e.name for e in elements]
    if len(set(names)) != len(names):
        raise NetlistError(f"element names clash after flattening {core}")
    return top.ports, elements


def schematic_oa(path=None):
    """(instance name, core net on the OA's OUT port) of the wc_oa instance in the schematic's wc_core."""
    path = Path(path) if path else ROOT / "cells" / "wc_core.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistError(f"cannot read the schematic of wc_core: {e}")
    subs = subckts(text)
    oa_text = (path.parent / "wc_oa.spice")
    oa_ports = None
    if oa_text.is_file():
        oa = subckts(oa_text.read_text()).get("wc_oa")
        oa_ports = oa.ports if oa else None
    if "wc_core" not in subs or oa_ports is None:
        raise NetlistError(f"no wc_core in {path} or no wc_oa in {oa_text}")
    calls = [parse_element(l, set(subs) | {"wc_oa"}) for l in subs["wc_core"].lines
             if l.lower().startswith("x")]
    oas = [e for e in calls if e.model == "wc_oa"]
    if len(oas) != 1:
        raise NetlistError(f"wc_core in {path} has {len(oas)} wc_oa instances (one expected)")
    oa = oas[0]
    if "out" not in oa_ports:
        raise NetlistError("wc_oa has no port OUT")
    return oa.name, oa.nets[oa_ports.index("out")]


def schematic_oa_nets(path=None):
    """{port: core net} of the wc_oa instance in the schematic's wc_core (INP, INN, OUT, ... in lower case)."""
    path = Path(path) if path else ROOT / "cells" / "wc_core.spice"
    oa_name, _ = schematic_oa(path)
    subs = subckts(path.read_text())
    ports = subckts((path.parent / "wc_oa.spice").read_text())["wc_oa"].ports
    call = next(parse_element(l, set(subs) | {"wc_oa"}) for l in subs["wc_core"].lines
                if l.lower().split()[0] == oa_name)
    return dict(zip(ports, call.nets))


def is_kit_mos(el, kind):
    return el.kind == "x" and re.fullmatch(rf"sky130_fd_pr__{kind}fet_\w+", el.model or "") is not None


def oa_output_side(elements, oa_name, out_net):
    """The elements on the OA's side of its output node: a terminal on out_net and one on a net inside the
    OA (named <oa_name>_...)."""
    inner = f"{oa_name}_"
    side = [e for e in elements if out_net in e.nets and any(n.startswith(inner) for n in e.nets)]
    if not any(is_kit_mos(e, "n") for e in side) or not any(is_kit_mos(e, "p") for e in side):
        raise NetlistError(f"the OA's output stage was not found: no nfet and pfet with a terminal on {out_net} "
                           f"and one on a net {inner}* (found {', '.join(e.name for e in side) or 'nothing'})")
    return side


def second_stage(side, out_net, ground):
    """The OA's second-stage nfets: nfets of the output side between the output and ground."""
    devs = [e for e in side if is_kit_mos(e, "n") and out_net in (e.nets[0], e.nets[2])
            and ground in (e.nets[0], e.nets[2])]
    if not devs:
        raise NetlistError(f"no second-stage nfet (drain or source on {out_net}, the other on {ground}) "
                           "on the OA's output side")
    return devs


def break_at_oa_output(text, oa_name=None, out_net=None, core="wc_core"):
    """The netlist with wc_core replaced by its flat form, broken at the OA's output (see the module's
    docstring). Returns (text, info): info has "side" (names moved), "i2" (second-stage nfet names),
    "out_net", "ground", "break_node" and "ports"."""
    if oa_name is None or out_net is None:
        oa_name, out_net = schematic_oa()
    ports, elements = flat_core(text, core)
    if out_net not in ports:
        raise NetlistError(f"the OA's output net {out_net} is no port of {core} ({' '.join(ports)})")
    ground = "vssa"
    if ground not in ports:
        raise NetlistError(f"{core} has no port VSSA")
    side = oa_output_side(elements, oa_name, out_net)
    i2 = second_stage(side, out_net, ground)
    node = "voa_stab"
    if any(node in e.nets for e in elements):
        raise NetlistError(f"{core} already has a net {node}")
    for e in side:
        e.nets = [node if n == out_net else n for n in e.nets]
    body = [f".subckt {core} " + " ".join(ports),
            "* flat form written by benches/wcnet.py, broken at the OA's output for the loop gain"]
    body += [e.line() for e in elements]
    body += [f"VSTAB {out_net} {node} DC 0 AC 0", f"ISTAB {ground} {out_net} DC 0 AC 0", f".ends {core}"]
    new = "\n".join(body)
    m = re.search(rf"^\s*\.subckt\s+{core}\b.*?^\s*\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"no .subckt {core} block")
    info = {"side": [e.name for e in side], "i2": [e.name for e in i2], "out_net": out_net,
            "ground": ground, "break_node": node, "ports": ports}
    return text[:m.start()] + new + text[m.end():], info


def core_ports(text, core="wc_core"):
    subs = subckts(text)
    if core not in subs:
        raise NetlistError(f"no .subckt {core} in the netlist")
    return subs[core].ports


def core_call(text, nets, name="XCORE", core="wc_core"):
    """An instance line of the core whose nodes follow its port order in this netlist; nets maps each port
    name (lower case) to the bench's node."""
    ports = core_ports(text, core)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise NetlistError(f"{core}'s ports {' '.join(missing)} are not known to the bench")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {core}"


def flat_text(text, core="wc_core", renumber=True):
    """The netlist with the core replaced by its flat form, devices renumbered per kind as extraction writes
    them (X0, X1, ..., C0, ...) when renumber is set; for checking the benches on an extraction-like netlist."""
    ports, elements = flat_core(text, core)
    count = {}
    lines = [f".subckt {core} " + " ".join(ports),
             "* flat form written by benches/wcnet.py (extraction-like: x1/n as x1_n"
             + (", devices renumbered)" if renumber else ")")]
    for e in elements:
        if renumber:
            n = count.get(e.kind, 0)
            count[e.kind] = n + 1
            e.name = f"{e.kind}{n}"
        lines.append(e.line())
    lines.append(f".ends {core}")
    m = re.search(rf"^\s*\.subckt\s+{core}\b.*?^\s*\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"no .subckt {core} block")
    return text[:m.start()] + "\n".join(lines) + text[m.end():]


def break_at_oa_input(text, oa_name=None, in_net=None, node="v2_oa", core="wc_core"):
    """The netlist with wc_core replaced by its flat form in which the OA's side of its non-inverting input
    (every element with a terminal on in_net and one on a net inside the OA: the input pair and its coupling
    capacitors) moves onto a new node, added as the core's last port, so that a bench can drive the OA's input
    from V2 through a source of its own. Returns (text, info): info has "side" (names moved), "pair" (the moved
    pfets), "n1" (the pair's drain net, the first stage's output), "in_net", "node" and "ports"."""
    if oa_name is None or in_net is None:
        nets = schematic_oa_nets()
        oa_name, in_net = schematic_oa()[0], nets["inp"]
    ports, elements = flat_core(text, core)
    if in_net not in ports:
        raise NetlistError(f"the OA's input net {in_net} is no port of {core} ({' '.join(ports)})")
    if node in ports or any(node in e.nets for e in elements):
        raise NetlistError(f"{core} already has a net {node}")
    inner = f"{oa_name}_"
    side = [e for e in elements if in_net in e.nets and any(n.startswith(inner) for n in e.nets)]
    pair = [e for e in side if is_kit_mos(e, "p") and e.nets[1] == in_net]
    if not pair:
        raise NetlistError(f"the OA's input pair was not found: no pfet with its gate on {in_net} and a terminal on "
                           f"a net {inner}* (found {', '.join(e.name for e in side) or 'nothing'})")
    drains = {n for e in pair for n in (e.nets[0], e.nets[2]) if n != e.nets[3]}
    if len(drains) != 1:
        raise NetlistError(f"the OA's input pair has drains on {', '.join(sorted(drains)) or 'no net'}: one net expected")
    for e in side:
        e.nets = [node if n == in_net else n for n in e.nets]
    body = [f".subckt {core} " + " ".join(ports + [node]),
            "* flat form written by benches/wcnet.py, the OA's non-inverting input on its own port"]
    body += [e.line() for e in elements] + [f".ends {core}"]
    m = re.search(rf"^\s*\.subckt\s+{core}\b.*?^\s*\.ends\b[^\n]*$", text, re.I | re.M | re.S)
    if not m:
        raise NetlistError(f"no .subckt {core} block")
    info = {"side": [e.name for e in side], "pair": [e.name for e in pair], "n1": drains.pop(),
            "in_net": in_net, "node": node, "ports": ports + [node]}
    return text[:m.start()] + "\n".join(body) + text[m.end():], info
