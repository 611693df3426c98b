# Block simulations of one corner and seed

from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError, read_table, read_transient
from model import spice

CODES = range(64)
PROBE_CURRENT = 50e-9
SERVO_GAIN = 1e-4
NOISE_LOW_HZ = 100e3

# Step into o1 for its gain at the decision, a tenth of a trim unit, so o1 stays linear
STEP_CURRENT = 3e-9


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def code_steps(code, previous, lines):
    """Append the alter lines that move the trim sources from previous to code."""
    for bit, (now, before) in enumerate(zip(bits(code), bits(previous))):
        if previous < 0 or now != before:
            lines.append(f"alter vt{bit} dc = {'$high' if now else 0}")


def supply_level(lines):
    lines += ["op", "let high = v(vccd)", 'set high = "$&high"']


def every_code(steps):
    """Control lines that set each code in turn and run the given steps there."""
    lines = []
    supply_level(lines)
    previous = -1
    for code in CODES:
        code_steps(code, previous, lines)
        previous = code
        lines += steps(code)
    return lines


def follower_midscale(folder, env):
    """Follower offset at 0.9 V at code 32, with its slopes against test currents into o1 and a."""
    lines = []
    supply_level(lines)
    code_steps(32, -1, lines)
    lines += ["op", "let offset_32 = v(out) - v(inp)", "let o1_follower = v(o1)", "let a_follower = v(a)",
              "let vbn_trim = v(vbn_trim)", "print offset_32 o1_follower a_follower vbn_trim"]
    for source, node in (("iprobe", "o1"), ("iprobe_a", "a")):
        for sign, name in ((1, "up"), (-1, "down")):
            lines += [f"alter {source} dc = {sign * PROBE_CURRENT:g}", "op",
                      f"let probe_{node}_{name} = v(out) - v(inp)", f"print probe_{node}_{name}"]
        lines.append(f"alter {source} dc = 0")

    deck = spice.write_deck(folder, "follower", "rajamp model: follower at code 32",
                            spice.template("follower", steps="\n".join(lines)), env)
    figures = spice.run(deck)
    names = ["offset_32", "o1_follower", "a_follower", "vbn_trim",
             "probe_o1_up", "probe_o1_down", "probe_a_up", "probe_a_down"]
    values = dict(zip(names, spice.need(figures, names, deck.name)))
    slope_o1 = (values["probe_o1_up"] - values["probe_o1_down"]) / (2 * PROBE_CURRENT)
    slope_a = (values["probe_a_up"] - values["probe_a_down"]) / (2 * PROBE_CURRENT)
    if not slope_o1 < 0 < slope_a:
        raise spice.SimulationError(f"{deck.name}: the offset moves {slope_o1:.4g} V/A with a current into o1 "
                                    f"and {slope_a:.4g} V/A into a; a current into o1 must lower it and one "
                                    "into a raise it")
    return {"offset_v": values["offset_32"], "gm1": -1 / slope_o1, "slope_o1": slope_o1, "slope_a": slope_a,
            "o1": values["o1_follower"], "a": values["a_follower"], "vbn_trim": values["vbn_trim"]}


def trimdac_groups(folder, env, a_level, o1_level):
    """Current that each bit's group sinks from a and from o1, and the centring sink's, in the trim DAC.

    The trim DAC's a and o1 are held at the follower's levels, and each group is
    the change in those currents when its bit alone is set from code 0.
    """
    lines = []
    supply_level(lines)
    previous = -1
    for code in [0] + [1 << bit for bit in range(6)]:
        code_steps(code, previous, lines)
        previous = code
        lines += ["op", f"let dac_a_{code} = -i(vdac_a)", f"let dac_o1_{code} = -i(vdac_o1)",
                  f"print dac_a_{code} dac_o1_{code}"]

    # Centring sink, on o1 in calibration only
    code_steps(0, previous, lines)
    lines += ["alter vcal dc = $high", "op", "let dac_o1_cal = -i(vdac_o1)", "print dac_o1_cal"]

    body = spice.template("trimdac", a=f"{a_level:.6f}", o1=f"{o1_level:.6f}", steps="\n".join(lines))
    deck = spice.write_deck(folder, "trimdac", "rajamp model: trim DAC groups at the follower's levels",
                            body, env, rewire={"xtrimdac": {"a": "dac_a", "o1": "dac_o1"}})
    figures = spice.run(deck)
    codes = [0] + [1 << bit for bit in range(6)]
    names = [f"dac_{node}_{code}" for code in codes for node in ("a", "o1")] + ["dac_o1_cal"]
    values = dict(zip(names, spice.need(figures, names, deck.name)))
    to_a = np.array([values[f"dac_a_{1 << bit}"] - values["dac_a_0"] for bit in range(6)])
    to_o1 = np.array([values["dac_o1_0"] - values[f"dac_o1_{1 << bit}"] for bit in range(6)])
    return {"to_a": to_a, "to_o1": to_o1, "centring": values["dac_o1_cal"] - values["dac_o1_0"]}


def follower_bend(folder, env, span):
    """Follower offset at code 32 with test currents into o1 of half and all of span, both ways."""
    currents = np.array([sign * share * span for share in (0.5, 1.0) for sign in (1, -1)])
    lines = []
    supply_level(lines)
    code_steps(32, -1, lines)
    for number, current in enumerate(currents):
        lines += [f"alter iprobe dc = {current:.6e}", "op", f"let bend_{number} = v(out) - v(inp)",
                  f"print bend_{number}"]
    deck = spice.write_deck(folder, "bend", "rajamp model: follower offset against a large current into o1",
                            spice.template("follower", steps="\n".join(lines)), env)
    figures = spice.run(deck)
    offsets = np.array(spice.need(figures, [f"bend_{number}" for number in range(len(currents))], deck.name))
    return currents, offsets


def follower_offsets(folder, env):
    """Follower offset at 0.9 V at every code, the transistors' figure to hold the prediction against."""
    lines = every_code(lambda code: ["op", f"let offset_{code} = v(out) - v(inp)", f"print offset_{code}"])
    deck = spice.write_deck(folder, "codes", "rajamp model: follower offset at every code",
                            spice.template("follower", steps="\n".join(lines)), env)
    figures = spice.run(deck)
    return np.array(spice.need(figures, [f"offset_{code}" for code in CODES], deck.name))


def trip_currents(folder, env):
    """Current into o1 that holds cmp_n at vccd/2 in calibration, at every code."""
    lines = every_code(lambda code: ["op", f"let trip_{code} = {SERVO_GAIN:g} * (v(vccd) / 2 - v(cmp_n))",
                                     f"let o1_{code} = v(o1)", f"print trip_{code} o1_{code}"])
    deck = spice.write_deck(folder, "trip", "rajamp model: comparator trip at every code",
                            spice.template("trip", servo=f"{SERVO_GAIN:g}", steps="\n".join(lines)), env)
    figures = spice.run(deck)
    trips = np.array(spice.need(figures, [f"trip_{code}" for code in CODES], deck.name))
    o1 = np.array(spice.need(figures, [f"o1_{code}" for code in CODES], deck.name))
    return {"trip_a": trips, "o1_trip_v": o1}


def _fixed_code(code, vccd):
    return {f"trim{bit}": f"{vccd * value:g}" for bit, value in enumerate(bits(code))}


def comparator_small_signal(folder, env, code, itrip, vccd):
    """Gain, trip levels and o1 noise of the comparator held at its trip at one code."""
    body = spice.template("comparator", itrip=f"{itrip:.6e}", noise_low=f"{NOISE_LOW_HZ:g}",
                          **_fixed_code(code, vccd))
    deck = spice.write_deck(folder, "comparator", "rajamp model: comparator gain and noise", body, env)
    figures = spice.run(deck)
    names = ["o1_trip", "out_trip", "vg6r", "r1_ohm", "a2", "o1_noise_v"]
    return dict(zip(names, spice.need(figures, names, deck.name)))


def comparator_recovery(folder, env, code, itrip, vccd):
    """o1 through the preset and the next cycle, with Mz off, at the trip current and a step above it."""
    body = spice.template("recovery", itrip=f"{itrip:.6e}", itrip_stepped=f"{itrip + STEP_CURRENT:.6e}",
                          **_fixed_code(code, vccd))
    deck = spice.write_deck(folder, "recovery", "rajamp model: comparator recovery from the preset",
                            body, env)

    # Clear the files of an earlier run, so a run that writes nothing fails
    for name in ("recovery", "recovery_step"):
        (Path(folder) / f"{name}.txt").unlink(missing_ok=True)
    spice.run(deck)

    # Read both runs
    runs = {"step_a": STEP_CURRENT}
    for name in ("recovery", "recovery_step"):
        try:
            time, vectors = read_transient(Path(folder) / f"{name}.txt")
        except MeasureError as error:
            raise spice.SimulationError(f"{deck.name}: {name}.txt: {error}") from None
        if len(vectors) != 4:
            raise spice.SimulationError(f"{deck.name}: {name}.txt holds {len(vectors)} vectors, not 4")
        runs["trip" if name == "recovery" else "stepped"] = {
            "time": time, "o1": vectors[0], "clk": vectors[1], "vg6r": vectors[2], "out": vectors[3]}
    return runs


def loop_gain(folder, env):
    """Loop gain of the follower and the node voltages for the stage fits."""
    deck = spice.write_deck(folder, "loop", "rajamp model: loop gain and stage responses",
                            spice.template("loop"), env)
    spice.run(deck)
    try:
        table = read_table(Path(folder) / "loop.txt", columns=18)
    except MeasureError as error:
        raise spice.SimulationError(f"{deck.name}: {error}") from None
    frequency = table[:, 0]
    complex_columns = [table[:, 1 + 3 * index] + 1j * table[:, 2 + 3 * index] for index in range(6)]
    names = ["loop", "vd", "o1", "a", "out", "g7"]
    response = dict(zip(names, complex_columns))
    response["frequency"] = frequency
    return response


def transistor_calibration(folder, env):
    """The calibration of benches/offset.sp, with the logic in the loop."""
    logic = (spice.ROOT / "benches" / "cal_logic.spice").read_text()
    vvp = spice.ROOT / "build" / "cosim" / "rajamp_cal.vvp"
    if not vvp.is_file():
        raise spice.SimulationError(f"{vvp} is missing; run make cosim")
    deck = spice.write_deck(folder, "calibration", "rajamp model: transistor calibration",
                            spice.template("calibration", logic=logic), env)
    figures = spice.run(deck)
    names = ["raw_mv", "residual_mv", "done_us", "vccd_end"] + [f"bit{bit}" for bit in range(6)]
    values = dict(zip(names, spice.need(figures, names, deck.name)))
    levels = [values[f"bit{bit}"] for bit in range(6)]
    half = values["vccd_end"] / 2
    if any(abs(level - half) < 0.25 * half for level in levels):
        raise spice.SimulationError(f"{deck.name}: a trim bit is mid-rail at 13 us ({levels})")
    values["code"] = sum(1 << bit for bit, level in enumerate(levels) if level > half)
    return values


def unit_gm_over_id(folder, env, vgate, model, width, length):
    """gm/Id of one trim unit at the reference's gate voltage, from two operating points."""
    step = 1e-3
    area = 0.29 * width
    body = spice.template("unit", vgate=f"{vgate:.6f}", vgate_up=f"{vgate + step:.6f}", model=model,
                          w=f"{width:g}", l=f"{length:g}", area=f"{area:.4g}",
                          perimeter=f"{2 * (width + 0.29):.4g}")
    text = [f"* rajamp model: trim unit gm/Id", f".include {env['SIGNOFF_HEADER']}", body, ".end", ""]
    deck = Path(folder) / "unit.sp"
    deck.write_text("\n".join(text))
    figures = spice.run(deck)
    current, current_up = spice.need(figures, ["unit_a", "unit_up_a"], deck.name)
    if current <= 0:
        raise spice.SimulationError(f"{deck.name}: the unit carries {current:g} A")
    return (current_up - current) / step / current, current
