# ----------------------------------------------------------------
# bench_runs.py: bench decks as signoff assembles them, run logs
# ----------------------------------------------------------------
import contextlib
import importlib.util
import io
import os
import pathlib
import tempfile
import tomllib
import types

from megquad import kits, netlist

REPO    = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = {"sky130": REPO / "signoff" / "megquad_sky130.toml",
           "ihp-sg13g2": REPO / "signoff" / "megquad_sg13g2.toml"}


def spice_settings(kit_name):
    """The [spice] table of a kit's configuration."""
    return tomllib.loads(CONFIGS[kit_name].read_text()).get("spice", {})


_RENDERED = {}


def rendered(path):
    """A netlist under build/KIT/netlist, rendered afresh into a folder of
    the test session, because the unit tests run before make builds."""
    parts = pathlib.Path(path).parts
    if len(parts) != 4 or parts[2] != "netlist" or not parts[3].endswith(".spice"):
        raise ValueError(f"{path}: not a rendered netlist of build/KIT/netlist")
    if path not in _RENDERED:
        folder = tempfile.mkdtemp(prefix="megquad_views_")
        _RENDERED[path] = netlist.write_block(pathlib.Path(parts[3]).stem, parts[1], folder)
    return _RENDERED[path]


def configured_includes(kit_name):
    """The [spice] include files that a kit's configuration names, with
    the views that make builds rendered for the test."""
    return [rendered(path) if path.startswith("build/") else REPO / path
            for path in spice_settings(kit_name).get("include", [])]


def assembled(deck, kit_name, vdd, cells, models=None, temp=27):
    """A deck with the header that signoff puts in front of it: the
    models, the configuration's options, the temperature, vdd, the
    configuration's includes, then the cells and the deck's own lines."""
    title, body = pathlib.Path(deck).read_text().split("\n", 1)
    header = [models or f".lib {kits.kit(kit_name)['models']} tt",
              f".option seed=1 {spice_settings(kit_name).get('options', '')}",
              f".temp {temp}", f".param vdd={vdd}"]
    header += [f'.include "{path}"' for path in configured_includes(kit_name)]
    header.append(f'.include "{cells}"')
    return f"{title}\n" + "\n".join(header) + f"\n{body}"


def write_log(folder, kit_name="sky130", counts=None, carrier=True, **changes):
    """A run log holding the kit facts that a bench deck prints, as
    ngspice prints them, with any value changed or left out (None)."""
    entry = kits.operating_point(kit_name)
    values = {"bench_f_in_hz": entry["f_in"]}
    if carrier:
        values["bench_f_c_hz"] = entry["f_c"]
    for name, value in (counts or {}).items():
        values[f"bench_{name}"] = value
    values.update(changes)
    lines = [f"{name} = {value:.6e}" if isinstance(value, (int, float)) else f"{name} = {value}"
             for name, value in values.items() if value is not None]
    path = pathlib.Path(folder) / "run.log"
    path.write_text("Circuit: bench\n" + "\n".join(lines) + "\n")
    return path


_POSTS = {}


def post_here(script, *arguments, env=None):
    """A post script's main() run in this process, with its exit code
    and what it printed, for the many cases that need no fresh
    interpreter. Each script still runs as a process in a few tests."""
    path = pathlib.Path(script)
    if path not in _POSTS:
        spec = importlib.util.spec_from_file_location(f"post_{path.stem}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        _POSTS[path] = module
    out, err, saved = io.StringIO(), io.StringIO(), dict(os.environ)
    if env is not None:
        os.environ.clear()
        os.environ.update(env)
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            try:
                code = _POSTS[path].main(list(arguments))
            except SystemExit as stop:
                code = stop.code
    finally:
        os.environ.clear()
        os.environ.update(saved)
    return types.SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())
