# Mismatch constants of the kit and device sizes of the blocks

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"


class KitError(ValueError):
    pass


def mismatch_constant(device):
    """Return sw_mm_vth0 of a kit device in V um, the sigma of Vth times sqrt(W L)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk) / GLOBAL
    text = path.read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise KitError(f"sw_mm_vth0_sky130_fd_pr__{device} not found in {path}")
    return float(match.group(1))


def devices(path, subckt):
    """Return (name, drain, gate, model, w, l) for each MOSFET of a subcircuit."""
    found = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside and words and words[0].lower().startswith("x") and len(words) > 5 \
                and "fet" in words[5]:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found.append((words[0], words[1], words[2], words[5].removeprefix("sky130_fd_pr__"),
                          float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise KitError(f"no MOSFET found in {subckt} of {path}")
    return found


def group(path, subckt, gate, drain=None):
    """Return (model, w, l, count) of the devices with that gate (and drain)."""
    chosen = [device for device in devices(path, subckt)
              if device[2] == gate and (drain is None or device[1] == drain)]
    if not chosen:
        raise KitError(f"no device with gate {gate} in {subckt}")
    kinds = {device[3:] for device in chosen}
    if len(kinds) != 1:
        raise KitError(f"devices with gate {gate} in {subckt} differ in size: {sorted(kinds)}")
    model, width, length = kinds.pop()
    return model, width, length, len(chosen)


def sigma_vth(model, width, length, count=1):
    """Sigma of the mean Vth of count devices in parallel, each its own draw."""
    return mismatch_constant(model) / (width * length) ** 0.5 / count ** 0.5


def group_sizes(path, subckt, gate, drains):
    """Return the number of devices with that gate on each of the drains."""
    found = devices(path, subckt)
    return [sum(1 for device in found if device[2] == gate and device[1] == drain) for drain in drains]
