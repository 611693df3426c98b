# Block simulations of one corner and seed

from pathlib import Path

import numpy as np

from measure.wrdata import MeasureError, read_table, read_transient
from model import comparator, spice

CODES = range(64)
PROBE_CURRENT = 50e-9
SERVO_GAIN = 1e-4
NOISE_LOW_HZ = 100e3

# Step into o1 for out's gain at the strobe, a tenth of a trim unit, so out stays linear
STEP_CURRENT = 3e-9

# One decision from a clock edge at 50 ns, with room for the latest strobe
CLOCK_EDGE = 50e-9
RECOVERY_STOP = 0.9e-6

# Latch bisection: first step and final width, at the pair's input
LATCH_STEP_V = 20e-6
LATCH_WIDTH_V = 0.5e-6

# Switches' clamps moved off o1 and g7, for the balance without the clamps
CLAMPS_OFF = {"xswitches": {"o1": "o1_clamp", "g7": "g7_clamp"}}


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def code_steps(code, previous, lines):
    """Append the alter lines that move the trim sources from previous to code."""
    for bit, (now, before) in enumerate(zip(bits(code), bits(previous))):
        if previous < 0 or now != before:
            lines.append(f"alter vt{bit} dc = {'$high' if now else 0}")


def supply_level(lines):
    lines += ["op", "let high = v(vccd)", 'set high = "$&high"']


def every_code(steps, codes=CODES):
    """Control lines that set each code in turn and run the given steps there."""
    lines = []
    supply_level(lines)
    previous = -1
    for code in codes:
        code_steps(code, previous, lines)
        previous = code
        lines += steps(code)
    return lines


def mode(lp):
    """Return the lp_on level of the decks and the suffix of their names."""
    return ("{vccd}", "_lp") if lp else ("0", "")


def follower_midscale(folder, env, lp=False):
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

    level, suffix = mode(lp)
    deck = spice.write_deck(folder, f"follower{suffix}", "rajamp model: follower at code 32",
                            spice.template("follower", lp=level, steps="\n".join(lines)), env)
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


def trimdac_groups(folder, env, a_level, o1_level, lp=False):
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

    level, suffix = mode(lp)
    body = spice.template("trimdac", lp=level, a=f"{a_level:.6f}", o1=f"{o1_level:.6f}",
                          steps="\n".join(lines))
    deck = spice.write_deck(folder, f"trimdac{suffix}", "rajamp model: trim DAC groups at the follower's levels",
                            body, env, rewire={"xtrimdac": {"a": "dac_a", "o1": "dac_o1"}})
    figures = spice.run(deck)
    codes = [0] + [1 << bit for bit in range(6)]
    names = [f"dac_{node}_{code}" for code in codes for node in ("a", "o1")] + ["dac_o1_cal"]
    values = dict(zip(names, spice.need(figures, names, deck.name)))
    to_a = np.array([values[f"dac_a_{1 << bit}"] - values["dac_a_0"] for bit in range(6)])
    to_o1 = np.array([values["dac_o1_0"] - values[f"dac_o1_{1 << bit}"] for bit in range(6)])
    return {"to_a": to_a, "to_o1": to_o1, "centring": values["dac_o1_cal"] - values["dac_o1_0"]}


def follower_bend(folder, env, span, lp=False):
    """Follower offset at code 32 with test currents into o1 of half and all of span, both ways."""
    currents = np.array([sign * share * span for share in (0.5, 1.0) for sign in (1, -1)])
    lines = []
    supply_level(lines)
    code_steps(32, -1, lines)
    for number, current in enumerate(currents):
        lines += [f"alter iprobe dc = {current:.6e}", "op", f"let bend_{number} = v(out) - v(inp)",
                  f"print bend_{number}"]
    level, suffix = mode(lp)
    deck = spice.write_deck(folder, f"bend{suffix}", "rajamp model: follower offset against a large current into o1",
                            spice.template("follower", lp=level, steps="\n".join(lines)), env)
    figures = spice.run(deck)
    offsets = np.array(spice.need(figures, [f"bend_{number}" for number in range(len(currents))], deck.name))
    return currents, offsets


def follower_offsets(folder, env, codes=CODES, lp=False):
    """Follower offset at 0.9 V at the codes given, the transistors' figure to hold the prediction against."""
    lines = every_code(lambda code: ["op", f"let offset_{code} = v(out) - v(inp)", f"print offset_{code}"],
                       codes)
    level, suffix = mode(lp)
    deck = spice.write_deck(folder, f"codes{suffix}", "rajamp model: follower offset at each code",
                            spice.template("follower", lp=level, steps="\n".join(lines)), env)
    figures = spice.run(deck)
    return np.array(spice.need(figures, [f"offset_{code}" for code in codes], deck.name))


def trip_currents(folder, env):
    """Current into o1 that holds out at the level detector's threshold in calibration, at every code."""
    lines = every_code(lambda code: ["op", f"let trip_{code} = {SERVO_GAIN:g} * (v(detect) - v(vdda) / 2)",
                                     f"let o1_{code} = v(o1)", f"print trip_{code} o1_{code}"])
    deck = spice.write_deck(folder, "trip", "rajamp model: comparator balance at every code",
                            spice.template("trip", servo=f"{SERVO_GAIN:g}", steps="\n".join(lines)), env,
                            rewire=CLAMPS_OFF)
    figures = spice.run(deck)
    trips = np.array(spice.need(figures, [f"trip_{code}" for code in CODES], deck.name))
    o1 = np.array(spice.need(figures, [f"o1_{code}" for code in CODES], deck.name))
    return {"trip_a": trips, "o1_trip_v": o1}


def _fixed_code(code, vccd):
    return {f"trim{bit}": f"{vccd * value:g}" for bit, value in enumerate(bits(code))}


def read_noise(path):
    """Return the frequencies and the input noise density of a noise run's wrdata file."""
    try:
        frequency, vectors = read_transient(path)
    except MeasureError as error:
        raise spice.SimulationError(f"{Path(path).name}: {error}") from None
    if len(vectors) != 1:
        raise spice.SimulationError(f"{Path(path).name} holds {len(vectors)} vectors, not 1")
    return frequency, vectors[0]


def comparator_small_signal(folder, env, code, itrip, vccd):
    """Gain, balance levels and input noise of the comparator held at its balance at one code."""
    body = spice.template("comparator", itrip=f"{itrip:.6e}", **_fixed_code(code, vccd))
    deck = spice.write_deck(folder, "comparator", "rajamp model: comparator gain and noise", body, env,
                            rewire=CLAMPS_OFF)
    spectrum = Path(folder) / "comparator_noise.txt"
    spectrum.unlink(missing_ok=True)
    figures = spice.run(deck)
    names = ["o1_trip", "out_trip", "vg6r", "r1_ohm", "a2"]
    values = dict(zip(names, spice.need(figures, names, deck.name)))
    values["frequency"], values["input_noise"] = read_noise(spectrum)
    return values


def read_decision(path):
    """Return time, o1, out, latch_open, cmp_n and vccd of a decision run's wrdata file."""
    names = ["o1", "out", "latch_open", "cmp_n", "vccd"]
    try:
        time, vectors = read_transient(path)
    except MeasureError as error:
        raise spice.SimulationError(f"{Path(path).name}: {error}") from None
    if len(vectors) != len(names):
        raise spice.SimulationError(f"{Path(path).name} holds {len(vectors)} vectors, not {len(names)}")
    return dict(zip(["time", *names], [time, *vectors]))


def comparator_transient(folder, env, code, current, vccd, name):
    """One decision from the clamped state, with current into o1: o1, out, latch_open and cmp_n."""
    body = spice.template("recovery", current=f"{current:.6e}", edge=f"{CLOCK_EDGE:g}",
                          stop=f"{RECOVERY_STOP:g}", output=name, **_fixed_code(code, vccd))
    deck = spice.write_deck(folder, name, "rajamp model: one comparator decision", body, env)

    # Clear the file of an earlier run, so a run that writes nothing fails
    path = Path(folder) / f"{name}.txt"
    path.unlink(missing_ok=True)
    spice.run(deck)
    return read_decision(path)


def comparator_recovery(folder, env, code, itrip, vccd):
    """Decisions at the balance current and a step above it, read at the strobe."""
    runs = {"step_a": STEP_CURRENT, "current_a": itrip}
    runs["trip"] = comparator_transient(folder, env, code, itrip, vccd, "recovery")
    runs["stepped"] = comparator_transient(folder, env, code, itrip + STEP_CURRENT, vccd, "recovery_step")
    return runs


def latch_trip(folder, env, code, start, vccd, gm1, report=print):
    """Current into o1 at which the latch's decision changes, from start, to LATCH_WIDTH_V at the input."""
    def out_high(current):
        run = comparator_transient(folder, env, code, current, vccd, "latch")
        try:
            high = comparator.latch_reads_high(run["time"], run["latch_open"], run["cmp_n"], vccd)
        except comparator.ComparatorError as error:
            raise spice.SimulationError(f"latch.sp at {1e9 * current:.3f} nA: {error}") from None
        report(f"latch at {1e9 * current:.3f} nA holds out {'high' if high else 'low'}")
        return high

    width = LATCH_WIDTH_V * gm1
    try:
        current, tried = comparator.find_trip(out_high, start, LATCH_STEP_V * gm1, width)
    except comparator.ComparatorError as error:
        raise spice.SimulationError(f"latch.sp: {error}") from None
    return current, tried


def loop_gain(folder, env, lp=False):
    """Loop gain of the follower and the node voltages for the stage fits."""
    level, suffix = mode(lp)
    deck = spice.write_deck(folder, f"loop{suffix}", "rajamp model: loop gain and stage responses",
                            spice.template("loop", lp=level, output=f"loop{suffix}"), env)
    table_path = Path(folder) / f"loop{suffix}.txt"
    table_path.unlink(missing_ok=True)
    spice.run(deck)
    try:
        table = read_table(table_path, columns=18)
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
