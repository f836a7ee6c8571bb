# ----------------------------------------------------------------
# layout: cell lists, cell scripts and the Magic batch run
# ----------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

from megquad import kits
from megquad.layout import (
    buffer, clock_gen, devices, divider, gyrator_core, latch, nor2, switch_fet, switch_pair,
    switch_quad, switch_quads)
from megquad.layout.geometry import ClockGeometry, SwitchGeometry
from megquad.layout.script import Script

MAGIC_TIMEOUT_S = 300

# ----------------------------------------------------------------
# Cells
# ----------------------------------------------------------------

SWITCH_CELLS = {
    "switch_fet":   switch_fet.draw,
    "switch_pair":  switch_pair.draw,
    "switch_quad":  switch_quad.draw,
    "switch_quad_right": switch_quad.draw_right,
    "switch_quads": switch_quads.draw,
}

# Clock cells besides the device and stage cells, which are named by size
CLOCK_CELLS = {
    "latch":     latch.draw,
    "nor2":      nor2.draw,
    "divider":   divider.draw,
    "buffer":    buffer.draw,
    "clock_gen": clock_gen.draw,
}


def clock_cells(geo):
    return devices.cells(geo) + ["latch", "nor2", "divider"] + buffer.stage_cells(geo) + \
        ["buffer", "clock_gen"]


def block_cells(block, kit_name="sky130"):
    """Cells of a block, leaves first. The stage cells are named by
    size, so the clock generator's list follows the kit's point."""
    switch = ["switch_fet", "switch_pair", "switch_quad", "switch_quad_right", "switch_quads"]
    if block == "switch_pair":
        return switch[:2]
    if block == "switch_quad":
        return switch[:3]
    if block == "switch_quads":
        return switch
    if block == "clock_gen":
        return clock_cells(ClockGeometry(kit_name))
    if block == "gyrator_core":
        return switch + clock_cells(ClockGeometry(kit_name)) + ["gyrator_core"]
    raise KeyError(f"unknown block '{block}'")


def __getattr__(name):
    """BLOCKS, the cells of each block at the SKY130 point, worked out
    when asked for, so that a point the layout cannot draw fails where
    it is drawn and not on import."""
    if name == "BLOCKS":
        return {block: block_cells(block) for block in
                ("switch_pair", "switch_quad", "switch_quads", "clock_gen", "gyrator_core")}
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def draw_clock_cell(geo, script, cell):
    stages = {buffer.stage_cell(stage): stage["number"] for stage in geo.stages}
    if cell in geo.devices:
        devices.draw_device(geo, script, cell)
    elif cell == "feedback_resistor":
        devices.draw_resistor(geo, script)
    elif cell in stages:
        buffer.draw_stage(geo, script, stages[cell])
    elif cell in CLOCK_CELLS:
        CLOCK_CELLS[cell](geo, script)
    else:
        raise KeyError(f"no layout for cell '{cell}'")


def cell_script(cell, kit_name, gds=None, last=True):
    script = Script(cell, kit_name)
    if cell == "gyrator_core":
        gyrator_core.draw(gyrator_core.CoreGeometry(kit_name), script)
    elif cell in SWITCH_CELLS:
        SWITCH_CELLS[cell](SwitchGeometry(kit_name), script)
    else:
        draw_clock_cell(ClockGeometry(kit_name), script, cell)
    return script.text(gds, last)


# ----------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------


def magic_command(kit_name, script_path):
    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on PATH")
    magicrc = kits.kit(kit_name)["magicrc"]
    if not os.path.isfile(magicrc):
        raise RuntimeError(f"no Magic startup file at {magicrc}")
    return [magic, "-dnull", "-noconsole", "-rcfile", magicrc, str(script_path)]


def run_magic(kit_name, cells, script_path, folder, log_path):
    """One Magic run of a script that draws the given cells in order.
    Fails naming the first cell whose script did not finish."""
    cells = [cells] if isinstance(cells, str) else list(cells)
    command = magic_command(kit_name, script_path)
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"magic timed out on {cells[-1]}") from error
    log_path.write_text(result.stdout + result.stderr)
    done = set(re.findall(r"^megquad\.layout done (\S+)$", result.stdout, re.MULTILINE))
    missing = [cell for cell in cells if cell not in done]
    if result.returncode != 0 or missing or "megquad.layout error" in result.stderr:
        cell = missing[0] if missing else cells[-1]
        errors = [line for line in result.stderr.splitlines() if line.strip()]
        tail = "\n".join(errors[-10:] or result.stdout.splitlines()[-10:])
        raise RuntimeError(f"magic failed on {cell} (exit {result.returncode}), log {log_path}:\n{tail}")
    return result.stdout


def build(block, kit_name, out):
    """Draw a block in Magic and return its GDS path.

    Every cell of the block is drawn in one Magic run, leaves first, from
    its own script. A run for each cell spent most of its time starting
    Magic and loading the kit."""
    cells = block_cells(block, kit_name)
    out = pathlib.Path(out).resolve()
    tcl = out / "tcl"
    mag = out / "mag"
    gds = out / "gds"
    for folder in (tcl, mag, gds):
        folder.mkdir(parents=True, exist_ok=True)
    gds_path = gds / f"{block}.gds"
    if gds_path.exists():
        gds_path.unlink()

    sources = []
    for cell in cells:
        script_path = tcl / f"{cell}.tcl"
        last = cell == cells[-1]
        script_path.write_text(cell_script(cell, kit_name, gds_path if last else None, last))
        mag_path = mag / f"{cell}.mag"
        if mag_path.exists():
            mag_path.unlink()
        sources.append(f"source {{{script_path}}}")
    driver = tcl / f"{block}.build.tcl"
    driver.write_text(f"# {driver.name}: generated by megquad.layout, every cell of {block}\n"
                      + "\n".join(sources) + "\n")
    run_magic(kit_name, cells, driver, mag, tcl / f"{block}.log")

    for cell in cells:
        if not (mag / f"{cell}.mag").is_file():
            raise RuntimeError(f"magic wrote no {mag / (cell + '.mag')}")
    if not gds_path.is_file() or gds_path.stat().st_size == 0:
        raise RuntimeError(f"magic wrote no {gds_path}")
    return gds_path
