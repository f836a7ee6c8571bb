# ----------------------------------------------------------------
# standin.py: core benches run on the switch quads alone
# ----------------------------------------------------------------
"""A bench deck written for gyrator_core, run on switch_quads.

Until a kit's clock generator is drawn, its S-parameter benches run on
the drawn switch_quads. The deck is the kit-independent one of the core
with its device under test swapped: switch_quads at the RF pins and a
clock_gen that the configuration's includes supply (the buffers of the
kit's chain driven by ideal phases), with the divider state set on that
clock_gen. signoff runs this as a bench command, once for each corner
and sample, with its header and the extracted cells.

    python3 benches/quads.py BENCH --kit KIT
"""
import os
import pathlib
import re
import subprocess
import sys

from megquad import sim

REPO = pathlib.Path(__file__).resolve().parent.parent

# Deck lines of the core and what takes their place
SWAPS = (
    ("Xdut ckp ckn p1p p1n l1p l1n l2p l2n p2p p2n vdd 0 gyrator_core",
     "Xdut p1p p1n l1p l1n l2p l2n p2p p2n ip qp in qn 0 switch_quads\n"
     "Xclk ckp ckn ip qp in qn vdd 0 clock_gen"),
    (".ic v(xdut.xclk.M)={vdd} v(xdut.xclk.S)=0",
     ".ic v(xclk.M)={vdd} v(xclk.S)=0"),
)

# Post script of each bench, run in the bench's folder after ngspice
POSTS = {
    "sparam_tx":  ("benches/sparam.py", "tx"),
    "sparam_ant": ("benches/sparam.py", "ant"),
}

# Subcircuits that the swapped deck instantiates, each of which the
# header's includes and the cells must define exactly once between them,
# because ngspice keeps the first of two definitions with a warning only
DEFINED = ("switch_quads", "clock_gen")

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)

PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)\s*$",
                     re.IGNORECASE)


class BenchError(Exception):
    """A deck, run or post script that gives no figure."""


def quads_deck(text, name="deck"):
    """The deck with its core swapped for the quads. Each core line must
    stand exactly once on a line of its own."""
    lines = text.split("\n")
    for core, quads in SWAPS:
        places = [index for index, line in enumerate(lines) if line.strip() == core]
        if len(places) != 1:
            raise BenchError(f"{name}: '{core}' stands {len(places)} times, expected once")
        lines[places[0]] = quads
    return "\n".join(lines)


def run_text(deck, header, netlist, name="deck"):
    """run.sp of one run: the deck's title, signoff's header and cells,
    then the swapped deck."""
    lines = deck.split("\n")
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{name}: the deck has no title line")
    body = quads_deck("\n".join(lines[1:]), name)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', body])


def definitions(paths, depth=0):
    """How many times each subcircuit of DEFINED is defined in the given
    files and in the files that their .include lines name."""
    if depth > 4:
        raise BenchError(f"includes nest more than 4 deep below {paths[0]}")
    counts = dict.fromkeys(DEFINED, 0)
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise BenchError(f"no file {path}")
        lines = path.read_text().splitlines()
        for line in lines:
            match = SUBCKT.match(line)
            if match and match.group(1).lower() in counts:
                counts[match.group(1).lower()] += 1
        included = [INCLUDE.match(line).group(1) for line in lines if INCLUDE.match(line)]
        for name, count in definitions([path.parent / item for item in included], depth + 1).items():
            counts[name] += count
    return counts


def check_definitions(header, netlist):
    for name, count in definitions([header, netlist]).items():
        if count != 1:
            raise BenchError(f"{name} is defined {count} times by the header's includes and the "
                             f"cells, expected once")


def printed(log):
    """Figures that the deck printed, in order."""
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set, so this is no signoff run")
        values[key] = pathlib.Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[key].is_file():
            raise BenchError(f"{key} names no file: {values[key]}")
    return values


def run(bench, kit_name, folder, header, netlist):
    """One run of a bench on the quads. Returns the deck's printed figures
    and the post script's lines."""
    if bench not in POSTS:
        raise BenchError(f"no quads form of bench '{bench}', known: {', '.join(sorted(POSTS))}")
    deck = REPO / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    check_definitions(header, netlist)
    folder = pathlib.Path(folder)
    (folder / "run.sp").write_text(run_text(deck.read_text(), header, netlist, deck.name))

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if sim.ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {result.returncode}"
        raise BenchError(f"{bench}: ngspice failed: {reason[:160]}")
    figures = printed(log)
    if not figures:
        raise BenchError(f"{bench}: the deck printed no figure")

    script, argument = POSTS[bench]
    post = subprocess.run([sys.executable, str(REPO / script), argument, "--kit", kit_name,
                           "--dir", str(folder)], cwd=REPO, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        tail = (post.stderr.strip().splitlines() or ["no message"])[-1]
        raise BenchError(f"{bench}: post script exited with {post.returncode}: {tail}")
    return figures, post.stdout.splitlines()
