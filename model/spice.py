# Decks for the block simulations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).resolve().parent / "decks"
TOP = ROOT / "analog" / "rajamp.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(Exception):
    pass


def environment():
    """Return the paths and corner that signoff sets for a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VCCD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run the bench through signoff")
    env = {name: os.environ[name] for name in names}

    # A run without samples is the nominal part, which has no seed
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def flat_top(path=TOP, rewire=None):
    """Return the body of the rajamp subcircuit as top-level lines, vssa on ground.

    The inner nets (o1, g7, a, inp_i, inn_i, vbn_trim, vg6r) become top-level nets
    that the decks can probe and drive. Every deck keeps the same order of
    instances, so each device gets the same mismatch draw in every deck.
    rewire maps an instance to {net: new net} for the nets of that instance alone.
    """
    rewire = rewire or {}
    lines = Path(path).read_text().splitlines()
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "rajamp"]:
            inside = True
            continue
        if words[:1] == [".ends"] and inside:
            break
        if inside and words and not line.startswith("*"):
            nets = rewire.get(words[0], {})
            words = [words[0]] + [nets.get(word, word) for word in words[1:]]
            body.append(" ".join("0" if word == "vssa" else word for word in words))
    if not any(line.startswith("xstage1") for line in body):
        raise SimulationError(f"{path}: no rajamp subcircuit with xstage1 found")
    for instance, nets in rewire.items():
        line = next((line for line in body if line.split()[0] == instance), None)
        if line is None:
            raise SimulationError(f"{path}: no instance {instance} in the rajamp subcircuit")
        missing = [net for net in nets.values() if net not in line.split()[1:]]
        if missing:
            raise SimulationError(f"{path}: {instance} has no net to move to {', '.join(missing)}")
    return body


def kit_cells(names):
    """Return the kit's SPICE text of the standard cells named."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    text = (Path(pdk) / KIT_CELLS).read_text()
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"{name} not found in the kit's {KIT_CELLS}")
        cells.append(match.group(0))
    return "\n".join(cells)


def write_deck(folder, name, title, body, env, rewire=None):
    """Write folder/name.sp: header, blocks, kit cells, flat top level, then the deck body."""
    # Take the kit cells that the top level places, and the logic's buffers
    top = flat_top(rewire=rewire)
    cells = {line.split()[-1] for line in top if line.split()[-1].startswith("sky130_fd_sc_hd__")}
    cells.add("sky130_fd_sc_hd__buf_2")

    text = [
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        kit_cells(sorted(cells)),
        "",
        "* macro, flattened one level",
        *top,
        "",
        body.replace("$ROOT", str(ROOT)),
        ".end",
        "",
    ]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


def template(name, **values):
    """Return a deck body from model/decks with {{key}} fields filled."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise SimulationError(f"deck {name}: fields not filled: {', '.join(left)}")
    return text


PRINTED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.I)


def run(deck):
    """Run ngspice on a deck in its folder and return the figures it printed."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    notes = deck.with_suffix(".err")

    # Keep ngspice's notes apart, because they interleave with printed lines
    with open(log, "w") as output, open(notes, "w") as errors:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=errors).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {status}; see {log} and {notes}")
    both = text + "\n" + notes.read_text(errors="replace")
    for pattern in (r"^Error\b.*", r"^\s*Error:.*", r"doAnalyses: .*", r".*simulation\(s\) aborted.*",
                    r".*Timestep too small.*", r"^.*measure .* failed.*"):
        found = re.search(pattern, both, re.M | re.I)
        if found:
            raise SimulationError(f"{deck.name}: {found.group(0).strip()}; see {log} and {notes}")
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, names, deck):
    """Return the figures named, or stop with the ones that a deck did not print."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{deck}: no value printed for {', '.join(missing)}")
    bad = [name for name in names if figures[name] != figures[name] or abs(figures[name]) == float("inf")]
    if bad:
        raise SimulationError(f"{deck}: {', '.join(bad)} is not a finite number")
    return [figures[name] for name in names]
