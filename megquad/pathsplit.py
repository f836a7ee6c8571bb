# ----------------------------------------------------------------
# pathsplit.py: series resistance of one drawn switch path
# ----------------------------------------------------------------
"""Series resistance of one switch path of an extracted netlist, split
into the channel and the layers of the drawn switch.

DC runs in ngspice drive 10 mV from one RF net to another with one
phase on (VDD on its gate, every other gate and the body at 0). The
channel is the difference between the run with the kit's devices and
the run with every on device's channel shorted. The wiring is split by
extracting the layout again in Magic, the way sign-off extracts it,
with one class of layers after another set to 1 milliohm per square or
per cut in a copy of the kit's tech file. The part of each class is the
drop of the shorted-channel path from one extraction to the next, so
the parts add up to the wiring of the first extraction.

    python3 -m megquad.pathsplit NETLIST [--kit KIT] [--layout GDS] [--schematic SPICE]
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from megquad import kits, model, sim

REPO = pathlib.Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "path" / "split"

# ----------------------------------------------------------------
# Bias
# ----------------------------------------------------------------

VDS = 0.01
SHORT_OHM = 1e-4

# Path of switch_quads with ip on: the straight ip switch of the left quad
NETS = {"start": "P1P", "end": "L1P", "on": "ip", "off": ("qp", "in", "qn"), "body": "VSS"}

# ----------------------------------------------------------------
# Layer classes
# ----------------------------------------------------------------

# Variants block of the default extraction style that holds the
# typical resistances, as written in each kit's extract section
TECH_BLOCKS = {
    "sky130":     "variants (),(orig),(si)",
    "ihp-sg13g2": "variants (),(lvs)",
}
ZERO_VALUE = "1"

# Resistance keys of each class in the kit's tech file, shorted in this
# order. Each step keeps the classes shorted before it.
LAYER_STEPS = {
    "sky130": (
        ("upper", "metal3 and up, via2 and up",
         ("(allm3)/metal3", "(allm4)/metal4", "(allm5)/metal5", "mrdl/metali",
          "m3c", "via3", "via4", "mrdlc")),
        ("straps", "metal1, metal2, mcon, via1",
         ("(allm1)/metal1", "(allm2)/metal2", "mcon", "m2c")),
        ("li", "local interconnect",
         ("(allli)/locali",)),
        ("contacts", "diffusion contacts",
         ("ndc,nsc", "ndic,ndilvtc,nndic", "pdc,psc", "pdic,pdilvtc,pdihvtc",
          "mvndc,mvnsc,mvndic", "mvpdc,mvpsc,mvpdic")),
        ("diffusion", "diffusion",
         ("(*ndiff,nsd)/active", "(*pdiff,*psd)/active", "(*mvndiff,mvnsd)/active",
          "(*mvpdiff,*mvpsd)/active")),
    ),
    # The SG13G2 rules give diffusion no sheet resistance, and the well
    # and poly contacts carry no path current.
    "ihp-sg13g2": (
        ("upper", "metal3 and up, via2 and up",
         ("(allm3)/metal3", "(allm4)/metal4", "(allm5)/metal5", "(allm6)/metal6",
          "(allm7)/metal7", "via2", "via3", "via4", "via5", "via6")),
        ("straps", "metal1, metal2, via1",
         ("(allm1)/metal1", "(allm2)/metal2", "via1")),
        ("contacts", "diffusion contacts",
         ("alldiffcont",)),
    ),
}

# Magic runs guarded against a hang only, far above a normal run
MAGIC_TIMEOUT_S = 900

RESULT = "r_path"

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class PathError(Exception):
    """A netlist, a run or a layout that gives no valid split."""


def kit_entry(kit_name, split=False):
    """The kit's table entry, and with split set its layer classes too."""
    if kit_name not in kits.KITS:
        raise PathError(f"unknown kit '{kit_name}', known: {', '.join(sorted(kits.KITS))}")
    if split and (kit_name not in LAYER_STEPS or kit_name not in TECH_BLOCKS):
        raise PathError(f"no layer classes for kit '{kit_name}'")
    return kits.kit(kit_name)


# ----------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------

def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    value = float(text[:match.end(2) if match.group(2) else match.end(1)])
    suffix = (match.group(3) or "").lower()
    return value * SCALES.get(suffix, 1.0)


class Cell:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports
        self.elements = []


class Netlist:
    """Subcircuits of a SPICE netlist, read strictly: every line is a
    comment, a subcircuit card, a .model card inside a subcircuit or an
    R, C, L, M, D, S or X element."""

    def __init__(self, path, cells, order):
        self.path, self.cells, self.order = path, cells, order

    def top(self, name=None):
        if name:
            if name.lower() not in self.cells:
                raise PathError(f"{self.path}: no subcircuit '{name}', "
                                f"found {', '.join(self.order)}")
            return self.cells[name.lower()]
        used = {instance_parts(element)[1].lower() for cell in self.cells.values()
                for element in cell.elements if element[0][0] in "xX"}
        tops = [name for name in self.order if name.lower() not in used]
        if len(tops) != 1:
            raise PathError(f"{self.path}: {len(tops)} top subcircuits ({', '.join(tops) or 'none'}), "
                            f"name one with --cell")
        return self.cells[tops[0].lower()]


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no netlist")
    raw = path.read_bytes()
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        raise PathError(f"{path}: not a text netlist") from None

    # join continuation lines, keeping the first line number
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise PathError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    cells, order, current = {}, [], None
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        card = words[0].lower()
        where = f"{path}:{number}"
        if card == ".subckt":
            if current is not None:
                raise PathError(f"{where}: .subckt inside {current.name}")
            if len(words) < 3:
                raise PathError(f"{where}: .subckt without a name and ports")
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            current = Cell(words[1], ports)
            if words[1].lower() in cells:
                raise PathError(f"{where}: {words[1]} is defined twice")
            cells[words[1].lower()] = current
            order.append(words[1])
        elif card == ".ends":
            if current is None:
                raise PathError(f"{where}: .ends with no .subckt")
            current = None
        elif card == ".end":
            break
        elif card == ".model" and current is not None:
            current.elements.append(tuple(words))
        elif card.startswith("."):
            raise PathError(f"{where}: unexpected card '{words[0]}', the netlist must hold "
                            f"subcircuits alone")
        elif current is None:
            raise PathError(f"{where}: element outside a subcircuit")
        else:
            current.elements.append(check_element(words, where))
    if current is not None:
        raise PathError(f"{path}: {current.name} has no .ends")
    if not cells:
        raise PathError(f"{path}: no subcircuit")
    return Netlist(path, cells, order)


def check_element(words, where):
    kind = words[0][0].lower()
    if kind in "rcl":
        if len(words) < 4 or spice_number(words[3]) is None:
            raise PathError(f"{where}: unparsed element '{' '.join(words)[:80]}'")
        return tuple(words)
    if kind in "mds":
        if len(words) < 4:
            raise PathError(f"{where}: unparsed element '{' '.join(words)[:80]}'")
        return tuple(words)
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise PathError(f"{where}: instance without nodes '{' '.join(words)[:80]}'")
        return tuple(words)
    raise PathError(f"{where}: unparsed element '{' '.join(words)[:80]}'")


def instance_parts(words):
    """Nodes and subcircuit of an X line."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def net_of(node, ports):
    """Net of a node: a port, or the net whose piece it is (NET__x from
    sign-off, NET.x from Magic)."""
    lower = node.lower()
    if lower in ports:
        return lower
    for mark in ("__", "."):
        if mark in lower:
            return lower.split(mark, 1)[0]
    return lower


def resolve_nets(netlist, cell, nets, prefix=""):
    """Node names of the wanted nets in the top cell, case kept as
    written there. The path ends must be ports."""
    ports = {port.lower(): port for port in cell.ports}
    nodes = {}
    for element in cell.elements:
        if element[0][0] in "xXmM":
            names = instance_parts(element)[0]
        elif element[0].startswith("."):
            continue
        else:
            names = element[1:3]
        for name in names:
            nodes.setdefault(name.lower(), name)

    def find(name, must_be_port=False):
        for candidate in (name, prefix + name) if prefix else (name,):
            if candidate.lower() in ports:
                return ports[candidate.lower()]
            if not must_be_port and candidate.lower() in nodes:
                return nodes[candidate.lower()]
        kind = "port" if must_be_port else "net"
        raise PathError(f"{netlist.path}: {cell.name} has no {kind} '{name}'"
                        + (f" or '{prefix + name}'" if prefix else "")
                        + f" (ports {' '.join(cell.ports)})")

    return {
        "start": find(nets["start"], True),
        "end":   find(nets["end"], True),
        "on":    find(nets["on"]),
        "off":   tuple(find(name) for name in nets["off"]),
        "body":  find(nets["body"]),
    }


def on_devices(cell, on_net):
    """Transistors, X or M lines of four nodes, whose gate (second node)
    is on the on net."""
    ports = {port.lower() for port in cell.ports}
    found = []
    for index, element in enumerate(cell.elements):
        if element[0][0] not in "xXmM":
            continue
        nodes, _ = instance_parts(element)
        if len(nodes) == 4 and net_of(nodes[1], ports) == on_net.lower():
            found.append(index)
    return found


def check_devices(netlist, cell, nets, kit_name):
    """The on devices that the netlist does not define must be the
    kit's own transistors, or the netlist belongs to another kit."""
    entry = kit_entry(kit_name)
    own = {entry["switch"].lower(), entry["pfet"].lower()}
    for index in on_devices(cell, nets["on"]):
        element = cell.elements[index]
        _, device = instance_parts(element)
        if device.lower() not in netlist.cells and device.lower() not in own:
            raise PathError(f"{netlist.path}: {element[0]} is a {device}, not a transistor of {kit_name}")


def drawn_finger(cell, nets, kit_name):
    """Finger count and width (w, in um) of the on devices between the
    path's ends, or None where they carry no width."""
    entry = kit_entry(kit_name)
    unit = spice_number("1" + entry["size_suffix"])
    ports = {port.lower() for port in cell.ports}
    ends = {nets["start"].lower(), nets["end"].lower()}
    widths = []
    for index in on_devices(cell, nets["on"]):
        element = cell.elements[index]
        nodes, _ = instance_parts(element)
        if {net_of(nodes[0], ports), net_of(nodes[2], ports)} != ends:
            continue
        sizes = dict(word.lower().split("=", 1) for word in element[1:] if "=" in word)

        # one device of several fingers would be counted as one
        count = sizes.get(entry["fingers_key"], "1")
        if spice_number(count) != 1:
            raise PathError(f"{cell.name}: {element[0]} has {entry['fingers_key']}={count}, "
                            f"the split reads one finger a device")
        width = spice_number(sizes.get("w", ""))
        widths.append(None if width is None else width / unit)
    if not widths or None in widths:
        return None
    if max(widths) - min(widths) > 1e-6 * max(widths):
        raise PathError(f"{cell.name}: the fingers of the path differ in width, "
                        f"{min(widths):g} to {max(widths):g} um")
    return {"fingers": len(widths), "finger_um": widths[0]}


# ----------------------------------------------------------------
# Deck
# ----------------------------------------------------------------

def cell_text(netlist, cell, nets, vdd, short):
    """The netlist with the bias inside the top cell, and with the on
    devices' channels replaced by SHORT_OHM when short is set."""
    shorted = set(on_devices(cell, nets["on"])) if short else set()
    if short and not shorted:
        raise PathError(f"{netlist.path}: no device of {cell.name} has its gate on {nets['on']}")
    lines = []
    for other in netlist.order:
        current = netlist.cells[other.lower()]
        lines.append(f".subckt {current.name} {' '.join(current.ports)}")
        for index, element in enumerate(current.elements):
            if current is cell and index in shorted:
                nodes, _ = instance_parts(element)
                lines.append(f"Rpathshort_{element[0]} {nodes[0]} {nodes[2]} {SHORT_OHM:g}")
            else:
                lines.append(" ".join(element))
        if current is cell:
            lines += [
                "* path bias",
                f"Vpath_start {nets['start']} 0 {VDS:g}",
                f"Vpath_end {nets['end']} 0 0",
                f"Vpath_on {nets['on']} 0 {vdd:g}",
                *[f"Vpath_off{number} {name} 0 0" for number, name in enumerate(nets["off"])],
                f"Vpath_body {nets['body']} 0 0",
            ]
        lines.append(f".ends {current.name}")
    return lines


def render_deck(netlist, cell, nets, kit_name, corner, short, models=True):
    entry = kit_entry(kit_name)
    vdd = float(corner["vdd"])
    body = cell_text(netlist, cell, nets, vdd, short)
    lines = [f"* pathsplit: {netlist.path.name}, {'channels shorted' if short else 'devices'}, "
             f"{kit_name} {corner['name']}"]
    if models:
        section = entry["lib_section"].format(process=corner["process"])
        lines.append(f".lib {entry['models']} {section}")
    lines += [
        f".temp {float(corner['temp']):g}",
        ".option rshunt=1e9 klu",
        "",
        *body,
        "",
        f"Xpath {' '.join(f'path_{port}' for port in cell.ports)} {cell.name}",
        "",
        ".control",
        *[f"pre_osdi {path}" for path in (entry["osdi"] if models else [])],
        "set num_threads=1",
        "op",
        f"let {RESULT} = {VDS:g}/(-i(v.xpath.vpath_start))",
        "set numdgt=9",
        f"echo {sim.BEGIN}",
        f"print {RESULT}",
        f"echo {sim.END}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def path_resistance(netlist, cell, nets, kit_name, corner, folder, short, models=True):
    """DC resistance from start to end, in ohm."""
    deck = render_deck(netlist, cell, nets, kit_name, corner, short, models)
    label = f"{netlist.path.name} ({'shorted' if short else 'devices'})"
    try:
        values = sim.run_deck(deck, folder, [RESULT], label, kit_name)
    except sim.SimError as error:
        raise PathError(str(error)) from None
    value = values[RESULT]
    if not (value > 0 and math.isfinite(value)):
        raise PathError(f"{label}: path resistance {value:.6g} ohm is not positive")
    return value


# ----------------------------------------------------------------
# Layer split
# ----------------------------------------------------------------

def tech_text(source, depth=0):
    """A tech file as lines, with every include statement replaced by
    the included file, found beside the file that names it."""
    source = pathlib.Path(source)
    if not source.is_file():
        raise PathError(f"{source}: no tech file")
    if depth > 4:
        raise PathError(f"{source}: includes nest more than 4 deep")
    lines = []
    for line in source.read_text().split("\n"):
        match = re.fullmatch(r"\s*include\s+(\S+)\s*", line)
        if not match:
            lines.append(line)
            continue
        candidates = [source.parent / match.group(1), source.parent / f"{match.group(1)}.tech"]
        found = [candidate for candidate in candidates if candidate.is_file()]
        if not found:
            raise PathError(f"{source}: included file '{match.group(1)}' is not beside it")
        lines += tech_text(found[0], depth + 1)
    return lines


def tech_variant(source, keys, block):
    """Copy of a tech file, includes inlined, with the given resistance
    keys of the default extraction style's block set to ZERO_VALUE."""
    lines = tech_text(source)
    section, current, styles, found = None, None, 0, set()
    pattern = re.compile(r"^(\s*)(resist|contact)(\s+)(\S+)(\s+)(\d+)(\s.*)?$")
    for index, line in enumerate(lines):
        stripped = line.strip()
        if re.fullmatch(r"[a-z]+", line):
            section, current = stripped, None
        if section != "extract":
            continue

        # Magic takes the first style as the default
        if re.match(r"style\s", stripped):
            styles += 1
        if stripped.startswith("variants"):
            current = re.sub(r"\s+", " ", stripped)
        match = pattern.match(line)
        if styles == 1 and current == block and match and match.group(4) in keys:
            lines[index] = "".join(match.group(1, 2, 3, 4, 5)) + ZERO_VALUE + (match.group(7) or "")
            found.add(match.group(4))
    missing = [key for key in keys if key not in found]
    if missing:
        raise PathError(f"{source}: no {', '.join(missing)} in '{block}' of its extract section")
    return "\n".join(lines)


def extract_script(tech, gds, cell, output):
    """Magic script of one extraction, with the commands of sign-off's
    rc extraction on the flattened cell."""
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        f"tech load {tech}",
        "drc off",
        f"gds read {gds}",
        f"if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}",

        # Labels of the cells below are erased before flattening, as
        # sign-off does. Kept, they become ports of the flattened cell,
        # and extresist then crashes on SG13G2 layouts.
        "foreach below [cellname list allcells] {",
        f"    if {{$below ne \"(UNNAMED)\" && $below ne \"{cell}\"}} {{",
        "        load $below",
        "        select top cell",
        "        erase labels",
        "    }",
        "}",
        f"load {cell}",
        "flatten path_flat",
        "load path_flat",
        "select top cell",
        "expand",
        "extract do local",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "extresist simplify off",
        "port makeall",
        "extract all",
        "extresist threshold 0",
        "extresist tolerance 1e-6",
        "extresist all",
        "ext2spice extresist on",
        f"ext2spice -o {output}",
        "} problem]} { puts \"Error: $problem\" } else { puts \"\\nPATH EXTRACTED\" }",
        "quit -noprompt",
        "",
    ])


def extract_variant(kit_name, gds, cell, folder, keys):
    """One Magic extraction with the given keys shorted, as a netlist path."""
    entry = kit_entry(kit_name, split=True)
    if shutil.which("magic") is None:
        raise PathError("magic is not on PATH")
    rcfile = pathlib.Path(entry["magicrc"])
    source = rcfile.parent / f"{entry['pdk']}.tech"
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tech = folder / f"{entry['pdk']}.tech"
    tech.write_text(tech_variant(source, keys, TECH_BLOCKS[kit_name]))
    output = folder / "path_flat.spice"
    output.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(extract_script(tech.resolve(), pathlib.Path(gds).resolve(), cell, output.name))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, capture_output=True, text=True,
                                timeout=MAGIC_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise PathError(f"{folder.name}: magic timed out after {MAGIC_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "extract.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or "PATH EXTRACTED" not in log or not output.is_file():
        reason = errors[0] if errors else f"exit {result.returncode}, no PATH EXTRACTED"
        raise PathError(f"{folder.name}: magic extraction failed: {reason[:120]}")
    return output


def layer_runs(kit_name, gds, cell, build, jobs):
    """Netlists of the base extraction and of each shorting step."""
    kit_entry(kit_name, split=True)
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise PathError(f"{gds}: no layout")
    steps = [("base", "as extracted", ())]
    keys = ()
    for name, about, step_keys in LAYER_STEPS[kit_name]:
        keys = keys + step_keys
        steps.append((name, about, keys))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(extract_variant, kit_name, gds, cell, pathlib.Path(build) / name, step_keys)
                   for name, _, step_keys in steps]
        paths = [future.result() for future in futures]
    return [(name, about, path) for (name, about, _), path in zip(steps, paths)]


def telescope(wiring):
    """Parts from the shorted-channel path of each step, [(name, ohm)]
    in order; the first entry is the base extraction. The last step's
    remainder is returned as 'rest'."""
    if len(wiring) < 2:
        raise PathError("a layer split needs the base extraction and at least one step")
    parts = []
    for (_, before), (name, after) in zip(wiring, wiring[1:]):
        parts.append((name, before - after))
    parts.append(("rest", wiring[-1][1]))
    return parts


# ----------------------------------------------------------------
# Study
# ----------------------------------------------------------------

def needs_models(netlist):
    """Whether the netlist holds a device that it does not define
    itself, so the kit's models must be loaded."""
    for cell in netlist.cells.values():
        for element in cell.elements:
            kind = element[0][0].lower()
            if kind == "m" or kind == "x" and instance_parts(element)[1].lower() not in netlist.cells:
                return True
    return False


def run_case(netlist_path, cell_name, nets, prefix, kit_name, corner, folder, short):
    netlist = read_netlist(netlist_path)
    cell = netlist.top(cell_name)
    resolved = resolve_nets(netlist, cell, nets, prefix)
    return path_resistance(netlist, cell, resolved, kit_name, corner, folder, short,
                           needs_models(netlist))


def study(netlist_path, kit_name="sky130", corner_name="tt", layout=None, layout_cell=None,
          schematic=None, cell_name=None, nets=NETS, prefix="", build=BUILD, jobs=2,
          agreement=0.02):
    """Every figure of the split, as a dict."""
    kit_entry(kit_name, split=bool(layout))
    corner = corner_by_name(kit_name, corner_name)
    build = pathlib.Path(build)

    # nets first, so that a wrong netlist fails before any run
    netlist = read_netlist(netlist_path)
    cell = netlist.top(cell_name)
    resolved = resolve_nets(netlist, cell, nets, prefix)
    check_devices(netlist, cell, resolved, kit_name)
    finger = drawn_finger(cell, resolved, kit_name)
    if schematic:
        plan = read_netlist(schematic)
        check_devices(plan, plan.top(), resolve_nets(plan, plan.top(), nets, prefix), kit_name)

    cases = {
        "extracted": (netlist_path, cell_name, False),
        "extracted_shorted": (netlist_path, cell_name, True),
    }
    if schematic:
        cases["schematic"] = (schematic, None, False)
    results = {}
    steps = []
    if layout:
        steps = layer_runs(kit_name, layout, layout_cell or cell.name, build / "magic", jobs)
        for index, (name, _, path) in enumerate(steps):
            cases[f"layer_{name}_shorted"] = (path, "path_flat", True)
            if index in (0, len(steps) - 1):
                cases[f"layer_{name}"] = (path, "path_flat", False)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {label: pool.submit(run_case, path, name, nets, prefix, kit_name, corner,
                                      build / "runs" / label, short)
                   for label, (path, name, short) in cases.items()}
        for label, future in futures.items():
            results[label] = future.result()

    figures = {
        "path_ohm":    results["extracted"],
        "wiring_ohm":  results["extracted_shorted"],
        "channel_ohm": results["extracted"] - results["extracted_shorted"],
    }
    if schematic:
        figures["schematic_ohm"] = results["schematic"]
    if steps:
        wiring = [(name, results[f"layer_{name}_shorted"]) for name, _, _ in steps]
        base = wiring[0][1]
        check_agreement(base, figures["wiring_ohm"], agreement)
        figures["layers"] = telescope(wiring)
        figures["layer_about"] = {name: about for name, about, _ in steps}
        figures["layer_path_ohm"] = results["layer_base"]
        figures["layer_wiring_ohm"] = base
        figures["bare_channel_ohm"] = results[f"layer_{steps[-1][0]}"] - wiring[-1][1]
    figures["finger"] = finger
    figures["model"] = model_parts(kit_name, corner_name, finger)
    return figures


def check_agreement(layout_ohm, netlist_ohm, agreement):
    """The layout's own extraction must give the netlist's wiring, or
    its split belongs to another drawing."""
    if not (netlist_ohm > 0 and layout_ohm > 0):
        raise PathError("wiring resistance is not positive")
    if abs(layout_ohm / netlist_ohm - 1) > agreement:
        raise PathError(f"the layout's own extraction gives {layout_ohm:.4f} ohm of wiring, the netlist "
                        f"{netlist_ohm:.4f} ohm, more than {agreement:.0%} apart")


def corner_by_name(kit_name, corner_name):
    for corner in sim.corners(kit_name):
        if corner["name"] == corner_name:
            return corner
    raise PathError(f"{kit_name}: no corner '{corner_name}'")


def model_parts(kit_name, corner_name, finger=None):
    """The switch-loss model's series resistance of one switch path, for
    the given finger or else the kit's switch size."""
    size = finger or kits.switch_size(kit_name)
    term = model.layout_term(kit_name, size["fingers"], size["finger_um"])
    width = size["fingers"] * size["finger_um"]
    channel = sim.device(kit_name, corner_name)["r_on_ohm_um"] / width
    return {
        "channel_ohm":   channel,
        "contact_ohm":   term["contact_ohm"],
        "diffusion_ohm": term["diffusion_ohm"],
        "strap_ohm":     term["strap_ohm"],
        "path_ohm":      channel + term["switch_ohm"],
    }


# ----------------------------------------------------------------
# Report
# ----------------------------------------------------------------

# Layer classes that the report has rows for
REPORTED = {"contacts", "diffusion", "li", "straps", "upper", "rest"}


def report_lines(figures, kit_name, corner_name):
    part = figures["model"]
    dash = "-"

    def row(name, extracted, modelled=None, schematic=None):
        cells = [f"{value:10.3f}" if value is not None else f"{dash:>10}"
                 for value in (extracted, modelled, schematic)]
        return f"{name:<44}" + "".join(cells)

    size = kits.switch_size(kit_name)
    finger = figures.get("finger")
    drawn = (f"{finger['fingers']} fingers of {finger['finger_um']:g} um" if finger
             else "no finger width in the netlist, model at kits.SWITCH")
    lines = [f"switch path, {kit_name} {corner_name}, ohm, {drawn}",
             f"{'part':<44}{'extracted':>10}{'model':>10}{'schematic':>10}",
             row("channel", figures["channel_ohm"], part["channel_ohm"], figures.get("schematic_ohm"))]
    if "layers" in figures:
        layers = dict(figures["layers"])
        about = figures["layer_about"]
        unknown = set(layers) - REPORTED
        if unknown:
            raise PathError(f"layer classes {', '.join(sorted(unknown))} have no row in the report")
        if "diffusion" in layers:
            lines += [
                row("diffusion contacts and diffusion", layers["contacts"] + layers["diffusion"],
                    part["contact_ohm"] + part["diffusion_ohm"]),
                row("  " + about["contacts"], layers["contacts"], part["contact_ohm"]),
                row("  " + about["diffusion"], layers["diffusion"], part["diffusion_ohm"]),
            ]
        else:
            lines.append(row(about["contacts"], layers["contacts"],
                             part["contact_ohm"] + part["diffusion_ohm"]))
        if "li" in layers:
            lines.append(row(about["li"], layers["li"], 0.0))
        lines += [
            row("straps", layers["straps"] + layers["upper"], part["strap_ohm"]),
            row("  " + about["straps"], layers["straps"], part["strap_ohm"]),
            row("  " + about["upper"], layers["upper"], 0.0),
            row("rest, shorted layers at 1 milliohm", layers["rest"]),
        ]
    else:
        lines.append("layer split: not run, no layout given")
    lines += [
        row("wiring", figures["wiring_ohm"], part["path_ohm"] - part["channel_ohm"]),
        row("path", figures["path_ohm"], part["path_ohm"], figures.get("schematic_ohm")),
    ]
    if "layers" in figures:
        lines += [
            "",
            f"{'wiring of the layout extraction':<44}{figures['layer_wiring_ohm']:10.3f}",
            f"{'path of the layout extraction':<44}{figures['layer_path_ohm']:10.3f}",
            f"{'channel with every layer shorted':<44}{figures['bare_channel_ohm']:10.3f}",
        ]
    if finger and (finger["fingers"], finger["finger_um"]) != (size["fingers"], size["finger_um"]):
        lines += ["", f"note: kits.SWITCH holds {size['fingers']} fingers of {size['finger_um']:g} um, "
                  "the model column takes the netlist's finger"]
    return lines


# Fingers of the switch before and after the move to fewer, longer
# fingers, with the generator's gate pads alone, and the longer finger
# with the far pad row that the switch layout adds
FINGER_CHOICES = ((20, 5.0, None), (10, 10.0, None), (10, 10.0, model.DRAWN_PAD))


def gate_lines(kit_name, edges, finger=None):
    """Finger gate RC of the old and the new finger, and of the drawn
    one, beside the edges."""
    choices = list(FINGER_CHOICES)
    if finger and (finger["fingers"], finger["finger_um"], model.DRAWN_PAD) not in choices:
        choices.append((finger["fingers"], finger["finger_um"], model.DRAWN_PAD))
    lines = ["", f"finger gate RC, {kit_name}, against {model.GATE_RC_SHARE:.0%} of the last-stage edge",
             f"{'corner':<10}{'finger':>8}{'ends':>6}{'pad':>8}{'far pad':>9}{'poly':>8}{'gate':>8}"
             f"{'tau_far':>9}{'tau_mean':>10}{'edge':>8}{'share':>8}  verdict",
             f"{'':<10}{'(um)':>8}{'':>6}{'(ohm)':>8}{'(ohm)':>9}{'(ohm)':>8}{'(fF)':>8}{'(ps)':>9}"
             f"{'(ps)':>10}{'(ps)':>8}"]
    for corner, edge in edges.items():
        for count, width, far_neck in choices:
            gate = model.finger_gate(kit_name, corner, fingers=count, finger_um=width,
                                     far_neck_um=far_neck)
            share, meets = model.gate_rc_check(gate["tau_far_ps"], edge)
            far = f"{gate['far_pad_ohm']:9.1f}" if gate["far_pad_ohm"] is not None else f"{'-':>9}"
            lines.append(f"{corner:<10}{width:8.1f}{gate['contact_ends']:6d}{gate['pad_ohm']:8.1f}{far}"
                         f"{gate['poly_ohm']:8.1f}{gate['gate_ff']:8.3f}{gate['tau_far_ps']:9.2f}"
                         f"{gate['tau_mean_ps']:10.2f}{edge:8.1f}{share:8.4f}  "
                         f"{'meets' if meets else 'misses'}")
    return lines


# Worst last-stage edge of the clock bench on the extracted clock_gen,
# the clock_gen block report, section 4. SG13G2 has no drawn clock_gen
# and no gate poly rules yet, so its gate table is left out.
EDGES_PS = {
    "sky130": {"tt": 137.5, "ss_hot": 166.0, "ff_cold": 116.2},
}


def parse_edges(text):
    edges = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        number = spice_number(value.strip()) if value.strip() else None
        if not name.strip() or number is None:
            raise PathError(f"--edges '{text}': give CORNER=PS, with commas between them")
        edges[name.strip()] = number
    return edges


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m megquad.pathsplit",
                                     description="series resistance of one switch path, split by layer")
    parser.add_argument("netlist", help="extracted netlist holding the switch quads")
    parser.add_argument("--layout", help="GDS of the same cell, for the layer split")
    parser.add_argument("--layout-cell", help="top cell of the GDS, default the netlist's")
    parser.add_argument("--schematic", help="schematic netlist, for the schematic's channel")
    parser.add_argument("--cell", help="top subcircuit of the netlist, default the only one")
    parser.add_argument("--kit", default="sky130", help="kit of the netlist's devices")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--prefix", default="", help="net prefix tried after each bare net name")
    parser.add_argument("--start", default=NETS["start"])
    parser.add_argument("--end", default=NETS["end"])
    parser.add_argument("--on", default=NETS["on"])
    parser.add_argument("--off", default=",".join(NETS["off"]))
    parser.add_argument("--body", default=NETS["body"])
    parser.add_argument("--edges", help="last-stage edges in ps, CORNER=PS,..., default the kit's own")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)

    for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
        os.environ[variable] = "1"
    nets = {"start": args.start, "end": args.end, "on": args.on,
            "off": tuple(name for name in args.off.split(",") if name), "body": args.body}
    try:
        if args.jobs < 1:
            raise PathError("--jobs must be at least 1")
        edges = parse_edges(args.edges) if args.edges is not None else EDGES_PS.get(args.kit)
        figures = study(args.netlist, args.kit, args.corner, args.layout, args.layout_cell,
                        args.schematic, args.cell, nets, args.prefix, args.out, args.jobs)
        lines = report_lines(figures, args.kit, args.corner)
        if edges:
            lines += gate_lines(args.kit, edges, figures["finger"])
        else:
            lines += ["", f"finger gate RC: not run, no last-stage edges for {args.kit}"]
    except (PathError, model.ModelError, sim.SimError, KeyError, RuntimeError) as error:
        print(f"pathsplit: {error.args[0] if error.args else error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
