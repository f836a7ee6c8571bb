# ----------------------------------------------------------------
# chain.py: clock-chain power and edge model
# ----------------------------------------------------------------
"""Power and edge model of the clock generator, calibrated per corner.

One ngspice run per corner holds one phase buffer of the chosen size,
driven by an ideal 25% pulse and loaded by the gates of four switches,
the divider on its own supply with a unit inverter on each phase, one
feedback resistor across VDD, and an off nfet and pfet of the last stage
with their drains at VDD/2. The divider's power holds the charging of
the first stages' inputs, so C_stages counts the stages after the
first. The run gives the buffer's input
capacitance, the drain capacitance of both devices, the feedback
resistance, the divider's power and the last-stage edges. Whatever the
buffer draws beyond its gate, drain and resistor terms is its
short-circuit energy, kept per micrometre of inverter width.

    P = f_m VDD^2 (4 C_L + 4 C_stages + 4 C_drain) + f_in VDD^2 C_div
        + 4 f_m E_short + 8 VDD^2 / R_fb
"""
import concurrent.futures
import math
import pathlib

from megquad import kits, netlist, sim

REPO  = pathlib.Path(__file__).resolve().parent.parent
TABLE = REPO / "sizing" / "chain.toml"
BUILD = REPO / "build" / "chain"

# ----------------------------------------------------------------
# Run counts
# ----------------------------------------------------------------

# Periods of T_m, the first ones left to settle, and steps per T_m
PERIODS = 6
SETTLE  = 2
STEPS   = 1000

# Input edge, 0 to 100%, as a share of the input period
INPUT_EDGE = 0.10

# Edge rule of the last stage at the slow corner, as a share of T_m/4
EDGE_SHARE  = 0.40
SLOW_CORNER = "ss_hot"
FAST_CORNER = "ff_cold"

# Stage counts the sizing may choose from
STAGE_CHOICES = (2, 4)

FIGURES = ("c_in_ff", "c_dn_ff_um", "c_dp_ff_um", "r_fb_ohm", "p_buffer_mw", "p_div_mw",
           "c_div_ff", "e_short_fj_um", "edge_rise_ps", "edge_fall_ps", "edge_ratio",
           "pulse_in_ps", "pulse_out_ps")
RAW = ("q_in", "q_vdd", "q_div", "i_r", "i_dn", "i_dp", "rise", "fall", "w_in", "w_out")


class ChainError(Exception):
    """A run, a table or a size that gives no valid figure."""


# ----------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------

def switch_load_ff(kit_name, corner, devices=None):
    """Gate capacitance of the four switches on one phase."""
    device = (devices or sim.device)(kit_name, corner)
    return 4 * device["c_g_ff_um"] * kits.switch_size(kit_name)["width_um"]


def stage_scales(kit_name):
    """Width of each buffer stage over the first."""
    stages = kits.clock_size(kit_name)["buffer"]
    first = stages[0]["wn_um"]
    return [stage["wn_um"] / first for stage in stages]


def inverter_width(kit_name):
    """Total nfet and pfet width of one buffer, in um."""
    stages = kits.clock_size(kit_name)["buffer"]
    return sum(stage["wn_um"] for stage in stages), sum(stage["wp_um"] for stage in stages)


# ----------------------------------------------------------------
# Calibration deck
# ----------------------------------------------------------------

def render_deck(kit_name, corner):
    entry = kits.kit(kit_name)
    size = kits.switch_size(kit_name)
    clock = kits.clock_size(kit_name)
    last = clock["buffer"][-1]
    vdd = float(corner["vdd"])
    section = entry["lib_section"].format(process=corner["process"])
    t_m = 1.0 / entry["f_m"]
    t_in = 1.0 / entry["f_in"]
    edge = INPUT_EDGE * t_in
    step = t_m / STEPS
    stop = PERIODS * t_m
    start = SETTLE * t_m
    cells = [netlist.render_cell(cell, kit_name)
             for cell in ("latch", "nor2", "divider", "inverter", "fb_inverter", "buffer")]

    def switch(name, gate):
        return sim.device_line(entry, name, ("0", gate, "0", "0"), entry["switch"],
                               size["width_um"], size["fingers"])

    resistors = []
    if entry["resistor_models"]:
        resistors = [f".lib {entry['resistor_models']} "
                     + entry["resistor_section"].format(res=corner.get("res", "typ"))]
    lines = [
        f"* chain: {kit_name} {corner['name']}, {corner['process']}, {vdd:g} V, {corner['temp']:g} C",
        f".lib {entry['models']} {section}",
        *resistors,
        f".temp {corner['temp']:g}",
        ".option seed=1",
        *cells,
        "",
        "* one phase buffer, ideal 25% pulse in, four switch gates out",
        f"Vdd vdd 0 {vdd:g}",
        f"Vin a 0 pulse(0 {vdd:g} {t_m / 4:g} {edge:g} {edge:g} {t_in / 2 - edge:g} {t_m:g})",
        "Xbuf a y vdd 0 buffer",
        *[switch(f"Xload{number}", "y") for number in range(4)],
        "",
        "* divider on its own supply, a unit inverter on each phase",
        f"Vdiv vdiv 0 {vdd:g}",
        f"Vckp ckp 0 pulse(0 {vdd:g} {t_in / 2:g} {edge:g} {edge:g} {t_in / 2 - edge:g} {t_in:g})",
        f"Vckn ckn 0 pulse({vdd:g} 0 {t_in / 2:g} {edge:g} {edge:g} {t_in / 2 - edge:g} {t_in:g})",
        "Xdiv ckp ckn dip dqp din dqn m s vdiv 0 divider",
        f"Vunit vunit 0 {vdd:g}",
        *[f"Xu{phase} d{phase} u{phase} vunit 0 inverter_1" for phase in kits.PHASES],
        "",
        "* feedback resistor across VDD",
        f"Vr r 0 {vdd:g}",
        netlist.resistor_card(entry, "XR", "r 0 0", clock["feedback"]),
        "",
        "* last-stage devices, off, drains at VDD/2",
        f"Vdn dn 0 dc {vdd / 2:g} ac 1",
        sim.device_line(entry, "XMdn", ("dn", "0", "0", "0"), entry["switch"], last["wn_um"],
                        last["fingers"]),
        f"Vdp dp 0 dc {vdd / 2:g} ac 1",
        sim.device_line(entry, "XMdp", ("dp", "vdd", "vdd", "vdd"), entry["pfet"], last["wp_um"],
                        last["fingers"]),
        "",
        ".ic v(m)=" + f"{vdd:g} v(s)=0",
        ".control",
        *[f"pre_osdi {path}" for path in entry["osdi"]],
        "set num_threads=1",
        "op",
        "let i_r = -i(vr)",
        f"ac lin 1 {entry['f_m']:g} {entry['f_m']:g}",
        "let i_dn = -imag(i(vdn))",
        "let i_dp = -imag(i(vdp))",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"meas tran q_vdd integ i(vdd) from={start:g} to={stop:g}",
        f"meas tran q_div integ i(vdiv) from={start:g} to={stop:g}",
        # The input charge of the rising edge, up to the middle of the pulse
        f"meas tran q_in integ i(vin) from={start + t_m / 4:g} to={start + t_m / 4 + t_in / 2:g}",
        f"meas tran rise trig v(y) val={0.1 * vdd:g} rise={SETTLE + 1} "
        f"targ v(y) val={0.9 * vdd:g} rise={SETTLE + 1}",
        f"meas tran fall trig v(y) val={0.9 * vdd:g} fall={SETTLE + 1} "
        f"targ v(y) val={0.1 * vdd:g} fall={SETTLE + 1}",
        f"meas tran w_in trig v(a) val={vdd / 2:g} rise={SETTLE + 1} "
        f"targ v(a) val={vdd / 2:g} fall={SETTLE + 1}",
        f"meas tran w_out trig v(y) val={vdd / 2:g} rise={SETTLE + 1} "
        f"targ v(y) val={vdd / 2:g} fall={SETTLE + 1}",
        "setplot const",
        "let i_r = op1.i_r",
        "let i_dn = ac1.i_dn",
        "let i_dp = ac1.i_dp",
        *[f"let {name} = tran1.{name}" for name in RAW if name not in ("i_r", "i_dn", "i_dp")],
        "set numdgt=9",
        f"echo {sim.BEGIN}",
        *[f"print {name}" for name in RAW],
        f"echo {sim.END}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def derive(raw, kit_name, corner, devices=None):
    """Calibration figures of one corner from the raw results of its run."""
    label = f"{kit_name} {corner['name']}"
    entry = kits.operating_point(kit_name)
    clock = kits.clock_size(kit_name)
    last = clock["buffer"][-1]
    vdd = float(corner["vdd"])
    t_m = 1.0 / entry["f_m"]
    periods = PERIODS - SETTLE
    omega = 2 * math.pi * entry["f_m"]

    # Supplies draw positive charge, so their currents are negative
    figures = {
        "c_in_ff":      1e15 * -raw["q_in"] / vdd,
        "c_dn_ff_um":   1e15 * raw["i_dn"] / omega / last["wn_um"],
        "c_dp_ff_um":   1e15 * raw["i_dp"] / omega / last["wp_um"],
        "r_fb_ohm":     vdd / raw["i_r"] if raw["i_r"] > 0 else math.nan,
        "p_buffer_mw":  1e3 * vdd * -raw["q_vdd"] / (periods * t_m),
        "p_div_mw":     1e3 * vdd * -raw["q_div"] / (periods * t_m),
        "edge_rise_ps": 1e12 * raw["rise"],
        "edge_fall_ps": 1e12 * raw["fall"],
        "pulse_in_ps":  1e12 * raw["w_in"],
        "pulse_out_ps": 1e12 * raw["w_out"],
    }
    for name, value in figures.items():
        if not (math.isfinite(value) and value > 0):
            raise ChainError(f"{label}: {name} = {value:.6g} must be finite and positive")

    # Divider as an equivalent capacitance at f_in
    figures["c_div_ff"] = 1e15 * figures["p_div_mw"] * 1e-3 / (entry["f_in"] * vdd ** 2)

    # Short-circuit energy: what the buffer draws beyond gates, drains
    # and its two feedback resistors, per um of inverter width
    device = (devices or sim.device)(kit_name, corner["name"])
    wn, wp = inverter_width(kit_name)
    scales = stage_scales(kit_name)
    gates = figures["c_in_ff"] * sum(scales[1:]) + switch_load_ff(kit_name, corner["name"],
                                                                    devices)
    drains = figures["c_dn_ff_um"] * wn + figures["c_dp_ff_um"] * wp
    resistors = sum(stage["feedback"] for stage in clock["buffer"])
    energy_fj = figures["p_buffer_mw"] * 1e-3 * t_m * 1e15
    static_fj = resistors * vdd ** 2 / figures["r_fb_ohm"] * t_m * 1e15
    switched_fj = vdd ** 2 * (gates + drains)
    figures["e_short_fj_um"] = (energy_fj - static_fj - switched_fj) / (wn + wp)

    # Last-stage edge over its logical-effort delay
    delay = device["tau_ps"] * (clock["taper"] + device["p"])
    figures["edge_ratio"] = max(figures["edge_rise_ps"], figures["edge_fall_ps"]) / delay
    return figures


def measure_corner(kit_name, corner, build=BUILD, devices=None):
    label = f"chain {kit_name} {corner['name']}"
    folder = pathlib.Path(build) / kit_name / corner["name"]
    raw = sim.run_deck(render_deck(kit_name, corner), folder, RAW, label, kit_name)
    figures = derive(raw, kit_name, corner, devices)
    figures.update({key: corner[key] for key in sim.RECORD})
    return figures


def measure(kit_names, jobs=2, build=BUILD):
    """Calibration of every corner of the given kits, {kit: {corner: figures}}."""
    work = [(kit_name, corner) for kit_name in dict.fromkeys(kit_names)
            for corner in sim.corners(kit_name)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_corner, kit_name, corner, build) for kit_name, corner in work]
        results = [future.result() for future in futures]
    table = {}
    for (kit_name, corner), figures in zip(work, results):
        table.setdefault(kit_name, {})[corner["name"]] = figures
    return table


# ----------------------------------------------------------------
# Table
# ----------------------------------------------------------------

def format_table(table, version):
    lines = [
        "# Generated by `python3 -m megquad sim chain` (megquad/chain.py) with",
        f"# ngspice {version}. Do not edit by hand, run the generator again.",
        "#",
        "# Calibration of the clock-chain model at the sizes of kits.CLOCK:",
        "# c_in in fF, c_dn and c_dp in fF/um, r_fb in ohm, powers in mW,",
        "# c_div in fF at f_in, e_short in fJ per um of inverter width and",
        "# period, edges (10% to 90%) and pulses (at VDD/2) in ps.",
    ]
    for kit_name in kits.KITS:
        for corner_name, figures in table.get(kit_name, {}).items():
            clock = kits.clock_size(kit_name)
            lines += ["", f"[{kit_name}.{corner_name}]"]
            lines.append(f"{'stages':<14} = {clock['stages']}")
            lines.append(f"{'taper':<14} = {clock['taper']:#.6g}")
            for key in FIGURES:
                lines.append(f"{key:<14} = {figures[key]:#.6g}")
            lines.append(f"{'process':<14} = \"{figures['process']}\"")
            lines.append(f"{'vdd':<14} = {float(figures['vdd']):#.6g}")
            lines.append(f"{'temp':<14} = {float(figures['temp']):#.6g}")
    return "\n".join(lines) + "\n"


def write_table(table, path=TABLE):
    """Write the table. Kits that were not measured keep their entries
    from the table already at path."""
    path = pathlib.Path(path)
    merged = {}
    if path.is_file() and set(table) != set(kits.CLOCK):
        data = sim.read_toml(path, ChainError, "no chain table")
        merged = {kit_name: {corner: {key: value for key, value in entry.items()
                                      if key in FIGURES + sim.RECORD}
                             for corner, entry in entries.items()}
                  for kit_name, entries in data.items() if kit_name not in table}
    merged.update(table)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(format_table(merged, sim.ngspice_version()))
    return path


def load_table(path=None):
    """The calibration as {kit: {corner: figures}}. Fails on a missing
    file, corner or figure, a non-finite value, or a table made at
    other sizes than kits.CLOCK holds now."""
    path = pathlib.Path(path or TABLE)
    data = sim.read_toml(path, ChainError, "no chain table, run python3 -m megquad sim chain")

    table = {}
    for kit_name, entries in data.items():
        if kit_name not in kits.CLOCK:
            raise ChainError(f"{path}: no clock generator for kit '{kit_name}'")
        clock = kits.clock_size(kit_name)
        expected = [corner["name"] for corner in sim.corners(kit_name)]
        for corner_name in expected:
            if corner_name not in entries:
                raise ChainError(f"{path}: no entry for {kit_name} {corner_name}")
        table[kit_name] = {}
        for corner_name in expected:
            entry = entries[corner_name]
            label = f"{path}: {kit_name} {corner_name}"
            if entry.get("stages") != clock["stages"] or \
                    not math.isclose(entry.get("taper", math.nan), clock["taper"], rel_tol=1e-6):
                raise ChainError(f"{label}: calibrated at other sizes than kits.CLOCK, "
                                 "run python3 -m megquad sim chain")
            values = {}
            for key in FIGURES:
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise ChainError(f"{label}: {key} = {value!r} is not a finite number")
                values[key] = float(value)
            table[kit_name][corner_name] = values
    return table


def calibration(kit_name, corner_name, path=None):
    table = load_table(path)
    if kit_name not in table or corner_name not in table[kit_name]:
        raise ChainError(f"no chain calibration for {kit_name} {corner_name}")
    return table[kit_name][corner_name]


# ----------------------------------------------------------------
# Model
# ----------------------------------------------------------------

def terms_mw(kit_name, vdd, load_ff, stages_ff, wn_um, wp_um, constants, resistors, r_fb_ohm):
    """Each term of the clock-generator power in mW, from one phase's
    switch load and stage inputs after the first (fF), the buffer's
    nfet and pfet width, the calibration's drain, divider and
    short-circuit constants, and the feedback resistors of the chain."""
    entry = kits.operating_point(kit_name)
    phases = len(kits.PHASES)
    f_m, f_in = entry["f_m"], entry["f_in"]
    drains = constants["c_dn_ff_um"] * wn_um + constants["c_dp_ff_um"] * wp_um
    terms = {
        "load":     f_m * vdd ** 2 * phases * load_ff * 1e-15,
        "stages":   f_m * vdd ** 2 * phases * stages_ff * 1e-15,
        "drains":   f_m * vdd ** 2 * phases * drains * 1e-15,
        "divider":  f_in * vdd ** 2 * constants["c_div_ff"] * 1e-15,
        "short":    f_m * phases * constants["e_short_fj_um"] * (wn_um + wp_um) * 1e-15,
        "feedback": resistors * vdd ** 2 / r_fb_ohm,
    }
    return {name: 1e3 * value for name, value in terms.items()}


def power_terms(kit_name, corner_name, calibrated=None, devices=None):
    """Each term of the clock-generator power at the kit's sizes, in mW."""
    cal = calibrated or calibration(kit_name, corner_name)
    clock = kits.clock_size(kit_name)
    vdd = float((devices or sim.device)(kit_name, corner_name)["vdd"])
    wn, wp = inverter_width(kit_name)
    resistors = len(kits.PHASES) * sum(stage["feedback"] for stage in clock["buffer"])
    return terms_mw(kit_name, vdd, switch_load_ff(kit_name, corner_name, devices),
                    cal["c_in_ff"] * sum(stage_scales(kit_name)[1:]), wn, wp, cal, resistors,
                    cal["r_fb_ohm"])


def clock_power(kit_name, corner_name, calibrated=None, devices=None):
    """Modelled power of clock_gen from VDD, in mW."""
    return sum(power_terms(kit_name, corner_name, calibrated, devices).values())


def edge_limit_ps(kit_name):
    return EDGE_SHARE * kits.operating_point(kit_name)["t_m"] / 4 * 1e12


def last_edge(kit_name, corner_name, stages, taper, calibrated=None, devices=None):
    """Modelled 10% to 90% edge of the last stage, in ps."""
    cal = calibrated or calibration(kit_name, corner_name)
    device = (devices or sim.device)(kit_name, corner_name)
    if stages < 1 or taper <= 0:
        raise ChainError(f"no chain of {stages} stages and taper {taper}")
    return cal["edge_ratio"] * device["tau_ps"] * (taper + device["p"])


def choose_chain(kit_name, calibrated=None, devices=None):
    """Stage count and taper of the buffer: the fewest stages whose last
    edge meets the rule at the slow corner, taper from the load over
    the first stage's input capacitance."""
    limit = edge_limit_ps(kit_name)
    cal = calibrated or calibration(kit_name, SLOW_CORNER)
    ratio = switch_load_ff(kit_name, SLOW_CORNER, devices) / cal["c_in_ff"]
    options = []
    for stages in STAGE_CHOICES:
        taper = ratio ** (1.0 / stages)
        edge = last_edge(kit_name, SLOW_CORNER, stages, taper, cal, devices)
        options.append({"stages": stages, "taper": taper, "edge_ps": edge,
                        "meets": edge < limit})
    chosen = next((option for option in options if option["meets"]), None)
    if chosen is None:
        raise ChainError(f"{kit_name}: no stage count in {STAGE_CHOICES} meets the edge rule "
                         f"of {limit:g} ps at {SLOW_CORNER}")
    return chosen, options
