# Noise by block

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError, check_axis

BLOCKS = ("pair", "mirror", "tail", "sink", "sink_reference", "class_ab", "output",
          "trimdac", "switches", "bias", "other")
CELLS = ("rajamp_stage1", "rajamp_stage2", "rajamp_bias", "rajamp_trimdac", "rajamp_switches")
RAILS = {"0", "vdda", "vssa", "vddsw", "vccd"}
SINK_REFERENCE = ("xmp_ab_", "xmn_ab_", "xmp_ag_", "xmn_ag_")
TOLERANCE = 0.005
SPOT_HZ = 1e3

# Blocks by gate net in the drawn stages
STAGE1_GATES = {"inp_i": "pair", "inn_i": "pair", "a": "mirror", "vbp": "tail"}
STAGE2_GATES = {"vbn_ab": "sink", "vfn": "class_ab", "vfp": "class_ab", "vbp": "class_ab",
                "pd_a": "class_ab", "o1": "output", "g7": "output", "vrz_sw": "output"}


@dataclass
class Device:
    path: str
    kind: str
    nets: list
    cell: str = ""
    instance: str = ""
    model: str = ""


# Raw file

def read_raw(path):
    """Vector names and a (points, vectors) array from an ngspice ascii raw file."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError("not an ascii raw file") from None

    # Read the header
    header = {}
    body = None
    for number, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:", "Binary:"):
            body = number
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if body is None or lines[body].strip() != "Variables:":
        raise MeasureError("no Variables section (not an ascii raw file)")
    if "complex" in header.get("Flags", ""):
        raise MeasureError("complex vectors, expected the real densities of a noise plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError("header lacks No. Variables or No. Points") from None
    if count < 2 or points < 1:
        raise MeasureError(f"{count} vectors and {points} points")

    # Read the vector names
    names = []
    for offset in range(count):
        number = body + 1 + offset
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise MeasureError(f"line {number + 1}: expected vector {offset}")
        names.append(fields[1])
    start = body + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise MeasureError(f"line {start + 1}: expected Values:")

    # Read the values, point by point
    values = []
    for number in range(start + 1, len(lines)):
        fields = lines[number].split()
        if not fields:
            continue
        if len(values) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(values) // count):
                raise MeasureError(f"line {number + 1}: expected point {len(values) // count}")
        elif len(fields) != 1:
            raise MeasureError(f"line {number + 1}: expected one value")
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"line {number + 1}: not a number in {lines[number].strip()!r}") from None
    if len(values) != count * points:
        raise MeasureError(f"{len(values)} values for {count} vectors at {points} points")
    table = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError("non-finite value")
    return names, table


def device_vectors(names):
    """Columns of each device's total output noise, keyed by the name after onoise.

    Beside each device's total, ngspice writes a vector for each of its noise sources
    (TOTAL.id and TOTAL.1overf of a MOS device, TOTAL_thermal of a resistor). These are
    left out, so each device counts once.
    """
    known = set(names)
    devices = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        source = re.fullmatch(r"(.+)[._]([a-z0-9]+)", name)
        if source and source[1] in known:
            continue
        devices[name[len("onoise") + 1:]] = column
    return devices


# Netlist

def logical_lines(path, seen=()):
    """Lines of a deck after its title, with continuations joined, comments dropped and
    includes followed.

    Includes by absolute path are the kit's libraries and are not read.
    """
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror})") from None
    lines = []
    for raw in text.lower().splitlines()[0 if seen else 1:]:
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line.strip())

    # Follow relative includes
    result = []
    control = False
    for line in lines:
        word = line.split()[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            if not Path(name).is_absolute():
                result += logical_lines(path.parent / name, (*seen, path))
        else:
            result.append(line)
    return result


def read_netlist(path):
    """Top-level elements and subcircuits (name: (ports, elements)) of a deck."""
    lines = logical_lines(path)
    top = []
    subcircuits = {}
    current = None
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        word = fields[0]
        if word == ".subckt":
            if "params:" in fields:
                fields = fields[:fields.index("params:")]
            if current is not None:
                raise MeasureError(f"nested .subckt {fields[1]}")
            current = fields[1]
            subcircuits[current] = (fields[2:], [])
        elif word == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif word.startswith("."):
            continue
        else:
            (top if current is None else subcircuits[current][1]).append(fields)
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return top, subcircuits


def kind_of(letter, model):
    if letter == "m" or "fet" in model:
        return "mos"
    if letter == "r" or "res_" in model:
        return "resistor"
    return "element"


def flatten(elements, subcircuits, prefix="", ports=None, scope="", cell="", instance=""):
    """Every leaf device under these elements, with its nets named as in its own cell."""
    ports = {"0": "0", **(ports or {})}
    devices = []
    for fields in elements:
        name = fields[0]
        path = prefix + name
        if name.startswith("x"):
            if len(fields) < 3:
                raise MeasureError(f"instance {path} has no subcircuit")
            model = fields[-1]
            nets = [ports.get(net, scope + net) for net in fields[1:-1]]
            if model in subcircuits:
                names, body = subcircuits[model]
                if len(names) != len(nets):
                    raise MeasureError(f"instance {path} has {len(nets)} nets for "
                                       f"{len(names)} ports of {model}")

                # Name nets by the cell that holds them
                if model in CELLS:
                    devices += flatten(body, subcircuits, path + ".", {}, "", model, "")
                else:
                    devices += flatten(body, subcircuits, path + ".", dict(zip(names, nets)),
                                       scope + name + ".", cell or model, instance or name)
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"instance {path}: no subcircuit {model}")
            kind = kind_of("x", model)
        else:
            model = ""
            kind = kind_of(name[0], model)
            nets = [ports.get(net, scope + net) for net in fields[1:5 if kind == "mos" else 3]]
        if kind == "resistor":
            nets = nets[:2]
        devices.append(Device(path, kind, nets, cell, instance or name, model))
    return devices


# Blocks

def classify(devices):
    """Block of every device, by its cell and the nets of its terminals."""
    blocks = {}
    for device in devices:
        block = None
        if device.kind == "mos" and device.cell == "rajamp_stage1":
            block = STAGE1_GATES.get(device.nets[1])
        elif device.kind == "mos" and device.cell == "rajamp_stage2":
            block = STAGE2_GATES.get(device.nets[1])
        elif device.cell == "rajamp_bias" and device.instance.startswith(SINK_REFERENCE):
            block = "sink_reference"
        elif device.cell == "rajamp_trimdac":
            block = "trimdac"
        elif device.cell == "rajamp_switches":
            block = "switches"
        blocks[device.path] = block

    # Put a resistor with the devices whose source or drain it meets
    for device in devices:
        if device.kind != "resistor" or blocks[device.path]:
            continue
        ends = set(device.nets) - RAILS
        found = {blocks[other.path] for other in devices
                 if other.kind == "mos" and other.cell == device.cell
                 and ends & {other.nets[0], other.nets[2]}}
        if len(found) == 1 and None not in found:
            blocks[device.path] = found.pop()

    for device in devices:
        if blocks[device.path] is None:
            blocks[device.path] = "bias" if device.cell == "rajamp_bias" else "other"
    return blocks


def match_vector(body, devices):
    """Device path of a noise vector's name, or None."""
    if "." not in body:
        return body if body in devices else None
    parts = body.split(".")[1:]
    for length in range(len(parts), 0, -1):
        path = ".".join(parts[:length])
        if path in devices:
            return path
    return None


def block_noise(raw, netlist):
    """Frequency, input-referred density by block, and the devices put in other."""
    names, table = read_raw(raw)
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in names:
            raise MeasureError(f"{raw}: no vector {needed}")
    frequency = check_axis(table[:, names.index("frequency")], "frequency")
    inoise = table[:, names.index("inoise_spectrum")]
    onoise = table[:, names.index("onoise_spectrum")]
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasureError(f"{raw}: total noise is not above zero at every frequency")
    vectors = device_vectors(names)
    if not vectors:
        raise MeasureError(f"{raw}: no device contributions (run noise with pts_per_summary)")

    top, subcircuits = read_netlist(netlist)
    devices = {device.path: device for device in flatten(top, subcircuits)}
    blocks = classify(devices.values())

    # Refer each device to the input and add powers within each block
    gain = onoise / inoise
    power = {block: np.zeros_like(frequency) for block in BLOCKS}
    others = []
    for body, column in vectors.items():
        path = match_vector(body, devices)
        block = blocks[path] if path else "other"
        density = table[:, column] / gain
        power[block] += density ** 2
        if block == "other":
            device = devices.get(path)
            where = f"{device.cell or 'bench'}, nets {' '.join(device.nets)}" if device else "not in the netlist"
            others.append((path or body, where, density))

    # Check the sum against the total
    total = np.sqrt(sum(power.values()))
    error = np.abs(total / inoise - 1)
    worst = int(np.argmax(error))
    if error[worst] > TOLERANCE:
        raise MeasureError(f"blocks add up to {total[worst] * 1e9:.4g} nV/rtHz at "
                           f"{frequency[worst]:.4g} Hz against the total {inoise[worst] * 1e9:.4g}")
    density = {block: np.sqrt(value) for block, value in power.items()}
    return frequency, density, others, float(error.max())


def write_csv(path, frequency, density):
    rows = ["frequency_hz," + ",".join(BLOCKS)]
    for index, value in enumerate(frequency):
        rows.append(f"{value:.6g}," + ",".join(f"{density[block][index] * 1e9:.6g}" for block in BLOCKS))
    Path(path).write_text("\n".join(rows) + "\n")


def spot(frequency, target=SPOT_HZ):
    index = int(np.argmin(np.abs(frequency / target - 1)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise MeasureError(f"no point at {target:g} Hz")
    return index


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="Refer each device's output noise to the input (divided by onoise/inoise at "
                    "each frequency), add the powers within each block, write the densities in "
                    "nV/rtHz as CSV, and print each block's density at 1 kHz. Fails unless the "
                    "blocks add up to the total input noise within 0.5%.")
    parser.add_argument("raw", help="ascii raw file of the noise plot, run with pts_per_summary 1")
    parser.add_argument("netlist", help="the deck that ran, with its included cells")
    parser.add_argument("--csv", required=True, help="file to write, e.g. noise_blocks.csv")
    args = parser.parse_args(argv)

    try:
        print(f"measure.noise: reading {args.raw} and {args.netlist}")
        frequency, density, others, error = block_noise(args.raw, args.netlist)
        index = spot(frequency)
        write_csv(args.csv, frequency, density)
    except MeasureError as error:
        sys.exit(f"measure.noise: {error}")
    print(f"measure.noise: wrote {args.csv}, {len(frequency)} frequencies")

    # List what no block claimed
    for name, where, value in sorted(others, key=lambda item: -item[2][index]):
        print(f"measure.noise: in other, {name} ({where}) {value[index] * 1e9:.4g} nV/rtHz at 1 kHz")

    # Figures at 1 kHz
    figures = {f"noise_{block}_nv": density[block][index] * 1e9 for block in BLOCKS}
    figures["noise_sink_o1_nv"] = figures.pop("noise_sink_nv")
    figures["noise_sink_nv"] = np.hypot(density["sink"][index], density["sink_reference"][index]) * 1e9
    figures["noise_blocks_error_pct"] = 100 * error
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
