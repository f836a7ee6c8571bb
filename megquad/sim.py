# ----------------------------------------------------------------
# sim.py: device parameters from batch ngspice
# ----------------------------------------------------------------
import concurrent.futures
import math
import pathlib
import re
import shutil
import subprocess
import tomllib

from megquad import kits, netlist

REPO  = pathlib.Path(__file__).resolve().parent.parent
TABLE = REPO / "sizing" / "devices.toml"
BUILD = REPO / "build" / "sim"

LIMITS = {
    "sky130":     REPO / "signoff" / "megquad_sky130.limits.toml",
    "ihp-sg13g2": REPO / "signoff" / "megquad_sg13g2.limits.toml",
}

# ----------------------------------------------------------------
# Bias, timing and chains
# ----------------------------------------------------------------

VDS       = 0.01
MID_DRIVE = 0.75

# Gate drives k/8 VDD at which the switch conductance is read, for the
# conductance of a switch through a clock edge
DRIVE_STEPS = 8
DRIVES      = tuple(range(1, DRIVE_STEPS))

# One transient carries the gate ramp and every chain, at a fixed step
STEP_PS   = 0.5
STEPS     = 8000
START_PS  = 100
EDGE_PS   = 20
HIGH_PS   = 1900
RAMP_PS   = 1000

FANOUTS      = (4, 1)
CHAIN_STAGES = 5
MEASURED     = 3

# Guard against a hung process only, far above the longest run
TIMEOUT_S = 600

# Figures of the table, in its order
FIGURES = ("r_on_ohm_um", "c_off_ff_um", "c_g_ff_um", "v_t_v", "tau_ps", "p", "fo4_ps")

# v_t is the intercept of two points of the linear conductance, which
# mobility degradation can push below zero at the fast corner. No model
# reads it, so it is held finite only.
POSITIVE = tuple(name for name in FIGURES if name != "v_t_v")
CURVE   = tuple(f"g_drive_{step}" for step in DRIVES)
RECORD  = ("process", "vdd", "temp")

CORNER_KEYS = ("name",) + RECORD

# Settings of the kit's own spinit. ngspice reads them only at start-up,
# so every run folder gets a .spiceinit, which also keeps out the user's own.
SPICEINIT = {
    "sky130":     ["set ngbehavior=hsa", "set ng_nomodcheck"],
    "ihp-sg13g2": [],
}

BEGIN = "megquad results"
END   = "megquad end"

ERROR_LINE  = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
FAILED_LINE = re.compile(r"\bfailed!?\s*$", re.IGNORECASE)
RESULT_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class SimError(Exception):
    """A run, a result or a table that gives no valid figure."""


# ----------------------------------------------------------------
# Corners
# ----------------------------------------------------------------

def limits_file(kit_name):
    if kit_name not in LIMITS:
        raise KeyError(f"unknown kit '{kit_name}', known: {', '.join(sorted(LIMITS))}")
    return LIMITS[kit_name]


def corners(kit_name):
    """Corners of a kit from its locked limits, in their order."""
    path = limits_file(kit_name)
    if not path.is_file():
        raise SimError(f"{kit_name}: no limits file {path}")
    with open(path, "rb") as stream:
        limits = tomllib.load(stream)

    found = []
    for number, corner in enumerate(limits.get("corner", []), start=1):
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise SimError(f"{kit_name}: corner {number} of {path.name} has no {', '.join(missing)}")
        entry = {key: corner[key] for key in CORNER_KEYS}
        # resistor corner of a kit that names one, typical where not
        entry["res"] = corner.get("res", "typ")
        found.append(entry)
    if not found:
        raise SimError(f"{kit_name}: {path.name} lists no corner")
    return found


# ----------------------------------------------------------------
# Deck
# ----------------------------------------------------------------

def device_line(kit_entry, name, nodes, model, width_um, fingers):
    """One transistor card, sized in the kit's own units, as the cell
    templates write it."""
    return netlist.mos_card(kit_entry, name, " ".join(nodes), model, width_um, fingers)


def raw_names(fanouts=FANOUTS):
    names = ["i_on", "i_mid", "i_off", "q_gate"] + [f"i_drive_{step}" for step in DRIVES]
    for fanout in fanouts:
        names += [f"fall_{fanout}", f"rise_{fanout}"]
    return names


def chain(fanout):
    """Inverter chain in which every stage drives fanout copies of itself."""
    lines = []
    for stage in range(1, CHAIN_STAGES + 1):
        source = "in" if stage == 1 else f"c{fanout}_{stage - 1}"
        output = f"c{fanout}_{stage}"
        lines.append(f"Xc{fanout}_{stage} {source} {output} vdd 0 inverter")

        # The last stage has no successor, so it drives fanout loads
        loads = fanout if stage == CHAIN_STAGES else fanout - 1
        for load in range(1, loads + 1):
            lines.append(f"Xl{fanout}_{stage}_{load} {output} l{fanout}_{stage}_{load} vdd 0 inverter")
    return lines


def render_deck(kit_name, corner, switch=None, extra="", fanouts=FANOUTS):
    """Deck of one corner. switch names a subcircuit (d g s b) that
    stands in for the kit's switch, with its cards in extra."""
    entry = kits.kit(kit_name)
    size = kits.switch_size(kit_name)
    inverter = entry["inverter"]
    vdd = float(corner["vdd"])
    section = entry["lib_section"].format(process=corner["process"])

    def switch_card(name, nodes):
        if switch:
            return f"{name} {' '.join(nodes)} {switch}"
        return device_line(entry, name, nodes, entry["switch"], size["width_um"], size["fingers"])

    step = STEP_PS * 1e-12
    stop = STEPS * step
    start, edge, high, ramp = (value * 1e-12 for value in (START_PS, EDGE_PS, HIGH_PS, RAMP_PS))
    half = vdd / 2

    lines = [
        f"* devices: {kit_name} {corner['name']}, {corner['process']}, {vdd:g} V, {corner['temp']:g} C",
        f".lib {entry['models']} {section}",
        f".temp {corner['temp']:g}",
        ".option seed=1",
        "",
        "* on switch at full and three-quarter gate drive",
        f"Vdon don 0 {VDS:g}",
        f"Vgon gon 0 {vdd:g}",
        switch_card("Xon", ("don", "gon", "0", "0")),
        f"Vdmid dmid 0 {VDS:g}",
        f"Vgmid gmid 0 {MID_DRIVE * vdd:g}",
        switch_card("Xmid", ("dmid", "gmid", "0", "0")),
        "",
        "* on switch at gate drives k/8 VDD",
    ]
    for level in DRIVES:
        lines += [
            f"Vddrive{level} ddrive{level} 0 {VDS:g}",
            f"Vgdrive{level} gdrive{level} 0 {level * vdd / DRIVE_STEPS:g}",
            switch_card(f"Xdrive{level}", (f"ddrive{level}", f"gdrive{level}", "0", "0")),
        ]
    lines += [
        "",
        "* off switch, drain driven",
        "Vdoff doff 0 dc 0 ac 1",
        switch_card("Xoff", ("doff", "0", "0", "0")),
        "",
        "* gate ramp",
        f"Vgate gate 0 pwl(0 0 {start:g} 0 {start + ramp:g} {vdd:g})",
        switch_card("Xgate", ("0", "gate", "0", "0")),
        "",
        "* unit inverter",
        ".subckt inverter a y vdd vss",
        device_line(entry, "Xn", ("y", "a", "vss", "vss"), entry["switch"], inverter["wn_um"], 1),
        device_line(entry, "Xp", ("y", "a", "vdd", "vdd"), entry["pfet"], inverter["wp_um"], 1),
        ".ends inverter",
        "",
        "* chains",
        f"Vdd vdd 0 {vdd:g}",
        f"Vin in 0 pulse(0 {vdd:g} {start:g} {edge:g} {edge:g} {high:g} {2 * stop:g})",
    ]
    for fanout in fanouts:
        lines += chain(fanout)
    if extra:
        lines += ["", "* stand-in switch", extra.strip()]

    lines += [
        "",
        ".control",
        *[f"pre_osdi {path}" for path in entry["osdi"]],
        "set num_threads=1",
        "op",
        "let i_on = -i(vdon)",
        "let i_mid = -i(vdmid)",
        *[f"let i_drive_{level} = -i(vddrive{level})" for level in DRIVES],
        f"ac lin 1 {entry['f_c']:g} {entry['f_c']:g}",
        "let i_off = -imag(i(vdoff))",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"meas tran q_in integ i(vgate) from=0 to={stop:g}",
        "let q_gate = -q_in",
    ]
    # Stage MEASURED inverts, so its output falls on the first input edge
    for fanout in fanouts:
        first, second = f"c{fanout}_{MEASURED - 1}", f"c{fanout}_{MEASURED}"
        lines += [
            f"meas tran fall_{fanout} trig v({first}) val={half:g} rise=1 targ v({second}) val={half:g} fall=1",
            f"meas tran rise_{fanout} trig v({first}) val={half:g} fall=1 targ v({second}) val={half:g} rise=1",
        ]
    lines += [
        "setplot const",
        "let i_on = op1.i_on",
        "let i_mid = op1.i_mid",
        *[f"let i_drive_{level} = op1.i_drive_{level}" for level in DRIVES],
        "let i_off = ac1.i_off",
        "let q_gate = tran1.q_gate",
    ]
    for fanout in fanouts:
        lines += [f"let fall_{fanout} = tran1.fall_{fanout}", f"let rise_{fanout} = tran1.rise_{fanout}"]
    lines += ["set numdgt=9", f"echo {BEGIN}"]
    lines += [f"print {name}" for name in raw_names(fanouts)]
    lines += [f"echo {END}", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------
# Output
# ----------------------------------------------------------------

def parse_output(text, returncode, names, label):
    """Raw results of a run from its console text. Fails on an error
    line, a non-zero exit, a missing, garbled, duplicated or failed
    value."""
    if returncode != 0:
        raise SimError(f"{label}: ngspice exited with {returncode}")
    lines = text.splitlines()
    for line in lines:
        if ERROR_LINE.search(line):
            raise SimError(f"{label}: ngspice reports '{line.strip()[:100]}'")
        if FAILED_LINE.search(line):
            raise SimError(f"{label}: a measure failed, '{line.strip()[:100]}'")

    stripped = [line.strip() for line in lines]
    if stripped.count(BEGIN) != 1 or stripped.count(END) != 1:
        raise SimError(f"{label}: no single result block in the ngspice output")
    first, last = stripped.index(BEGIN), stripped.index(END)
    if last < first:
        raise SimError(f"{label}: result block ends before it begins")

    values = {}
    for line in stripped[first + 1:last]:
        match = RESULT_LINE.match(line)
        if not match:
            raise SimError(f"{label}: unparsed result line '{line[:100]}'")
        name, text_value = match.groups()
        if name not in names:
            raise SimError(f"{label}: unexpected result {name}")
        if name in values:
            raise SimError(f"{label}: {name} is given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise SimError(f"{label}: {name} has no numeric value '{text_value}'") from None
        if not math.isfinite(value):
            raise SimError(f"{label}: {name} is not finite")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SimError(f"{label}: no value for {', '.join(missing)}")
    return values


def positive(values, names, label):
    for name in names:
        value = values[name]
        if not (math.isfinite(value) and value > 0):
            raise SimError(f"{label}: {name} = {value:.6g} must be finite and positive")


def delay_ps(raw, fanout):
    return 1e12 * (raw[f"rise_{fanout}"] + raw[f"fall_{fanout}"]) / 2


def derive(raw, kit_name, corner, label=None):
    """Table figures of one corner from the raw results of its run."""
    label = label or f"{kit_name} {corner['name']}"
    positive(raw, [name for name in raw_names() if not name.startswith("i_drive_")], label)
    if raw["i_mid"] >= raw["i_on"]:
        raise SimError(f"{label}: current at three-quarter drive is not below the full-drive current")

    entry = kits.operating_point(kit_name)
    width = kits.switch_size(kit_name)["width_um"]
    vdd = float(corner["vdd"])
    conductance_on = raw["i_on"] / VDS
    conductance_mid = raw["i_mid"] / VDS
    fo1, fo4 = delay_ps(raw, 1), delay_ps(raw, 4)
    tau = (fo4 - fo1) / 3

    figures = {
        "r_on_ohm_um": VDS / raw["i_on"] * width,
        "c_off_ff_um": 1e15 * raw["i_off"] / (2 * math.pi * entry["f_c"]) / width,
        "c_g_ff_um":   1e15 * raw["q_gate"] / vdd / width,
        "v_t_v":       vdd - (1 - MID_DRIVE) * vdd * conductance_on / (conductance_on - conductance_mid),
        "tau_ps":      tau,
        "p":           fo1 / tau - 1 if tau > 0 else math.nan,
        "fo4_ps":      fo4,
    }
    positive(figures, POSITIVE, label)
    if not math.isfinite(figures["v_t_v"]):
        raise SimError(f"{label}: v_t_v is not finite")

    # conductance through an edge, rising with the drive
    previous = 0.0
    for step in DRIVES:
        ratio = raw[f"i_drive_{step}"] / raw["i_on"]
        if not (math.isfinite(ratio) and previous <= ratio <= 1):
            raise SimError(f"{label}: conductance at {step}/{DRIVE_STEPS} drive, {ratio:.6g} of full, "
                           f"does not rise from {previous:.6g} to 1")
        figures[f"g_drive_{step}"] = ratio
        previous = ratio
    return figures


# ----------------------------------------------------------------
# Runs
# ----------------------------------------------------------------

def run_deck(deck, folder, names, label, kit_name):
    """Run one deck in its own folder and return its raw results."""
    if shutil.which("ngspice") is None:
        raise SimError(f"{label}: ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.sp").write_text(deck)
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in SPICEINIT[kit_name]))

    try:
        result = subprocess.run(["ngspice", "-b", "devices.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimError(f"{label}: ngspice timed out after {TIMEOUT_S} s") from None
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    return parse_output(text, result.returncode, names, label)


def measure_corner(kit_name, corner, build=BUILD):
    label = f"{kit_name} {corner['name']}"
    folder = pathlib.Path(build) / kit_name / corner["name"]
    raw = run_deck(render_deck(kit_name, corner), folder, raw_names(), label, kit_name)
    figures = derive(raw, kit_name, corner, label)
    figures.update({key: corner[key] for key in RECORD})
    return figures


def measure(kit_names, jobs=2, build=BUILD):
    """Figures of every corner of the given kits, {kit: {corner: figures}}."""
    kit_names = list(dict.fromkeys(kit_names))
    work = [(kit_name, corner) for kit_name in kit_names for corner in corners(kit_name)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_corner, kit_name, corner, build) for kit_name, corner in work]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise

    table = {kit_name: {} for kit_name in kit_names}
    for (kit_name, corner), figures in zip(work, results):
        table[kit_name][corner["name"]] = figures
    return table


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise SimError("ngspice -v gives no version")
    return match.group(1)


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------

def format_table(table, version):
    lines = [
        "# Generated by `python3 -m megquad sim devices` (megquad/sim.py) with",
        f"# ngspice {version}. Do not edit by hand, run the generator again.",
        "#",
        "# Switch figures are per micrometre of total width: r_on in ohm um,",
        "# c_off and c_g in fF/um. v_t is in V, tau and fo4 in ps. g_drive_k",
        f"# is the conductance at a gate drive of k/{DRIVE_STEPS} VDD over that at VDD.",
    ]
    for kit_name in kits.KITS:
        if kit_name not in table:
            continue
        for corner_name, figures in table[kit_name].items():
            lines += ["", f"[{kit_name}.{corner_name}]"]
            for key in FIGURES + CURVE:
                lines.append(f"{key:<12} = {figures[key]:#.6g}")
            lines.append(f"{'process':<12} = \"{figures['process']}\"")
            lines.append(f"{'vdd':<12} = {float(figures['vdd']):#.6g}")
            lines.append(f"{'temp':<12} = {float(figures['temp']):#.6g}")
    return "\n".join(lines) + "\n"


def write_table(table, path=TABLE, version=None):
    """Write the table. Kits that were not measured keep their entries
    from the table already at path."""
    path = pathlib.Path(path)
    merged = {}
    if path.is_file() and set(table) != set(kits.KITS):
        merged = load_devices(path, check=False)
    merged.update(table)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(format_table(merged, version or ngspice_version()))
    return path


def read_toml(path, error, missing):
    """A generated table as read by tomllib, raising error on a missing
    or unparsed file."""
    if not pathlib.Path(path).is_file():
        raise error(f"{path}: {missing}")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: unparsed table, {problem}") from None


def load_devices(path=None, check=True):
    """The table as {kit: {corner: {key: value}}}, with float figures.
    Fails on a missing file, kit, corner or key and on a value of the
    wrong type. check=False skips the test for missing kits and corners."""
    path = pathlib.Path(path or TABLE)
    data = read_toml(path, SimError, "no device table, run python3 -m megquad sim devices")

    unknown = sorted(set(data) - set(kits.KITS))
    if unknown:
        raise SimError(f"{path}: unknown kit {', '.join(unknown)}")

    table = {}
    for kit_name in kits.KITS:
        if kit_name not in data:
            if check:
                raise SimError(f"{path}: no entry for kit {kit_name}")
            continue
        entries = data[kit_name]
        expected = [corner["name"] for corner in corners(kit_name)] if check else list(entries)
        for corner_name in expected:
            if corner_name not in entries:
                raise SimError(f"{path}: no entry for {kit_name} {corner_name}")
        unknown = sorted(set(entries) - set(expected))
        if unknown:
            raise SimError(f"{path}: {kit_name} has no corner {', '.join(unknown)} in its limits")

        table[kit_name] = {}
        for corner_name in expected:
            label = f"{path}: {kit_name} {corner_name}"
            table[kit_name][corner_name] = read_entry(entries[corner_name], label)
    return table


def read_entry(entry, label):
    if not isinstance(entry, dict):
        raise SimError(f"{label}: not a table")
    values = {}
    for key in FIGURES + CURVE + ("vdd", "temp"):
        if key not in entry:
            raise SimError(f"{label}: no {key}")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimError(f"{label}: {key} = {value!r} is not a finite number")
        values[key] = float(value)
    positive(values, POSITIVE, label)
    curve = [0.0] + [values[key] for key in CURVE] + [1.0]
    if any(later < earlier for earlier, later in zip(curve, curve[1:])):
        raise SimError(f"{label}: the drive conductances do not rise from 0 to 1")
    if not isinstance(entry.get("process"), str):
        raise SimError(f"{label}: no process name")
    values["process"] = entry["process"]
    return values


def device(kit_name, corner_name, path=None):
    """Table entry of one kit and corner."""
    limits_file(kit_name)
    table = load_devices(path)
    if corner_name not in table[kit_name]:
        known = ", ".join(table[kit_name])
        raise KeyError(f"unknown corner '{corner_name}' of {kit_name}, known: {known}")
    return table[kit_name][corner_name]
