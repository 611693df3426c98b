# Model bench: fit, search and compare with the transistors at one corner and seed

import sys
import time

import numpy as np

from measure.loop import loop_figures
from measure.wrdata import MeasureError
from model import comparator as comparator_model
from model import draws, kit, loop, runs, spice, trimdac
from model.search import search
from model.trimdac import TrimDac

LOAD = 5e-12
STAGE1 = spice.ROOT / "analog" / "rajamp_stage1.spice"
TRIMDAC = spice.ROOT / "analog" / "rajamp_trimdac.spice"


def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def step(message):
    print(f"model: {message}", flush=True)


def loop_figures_of(folder, env, gm1, lp=False):
    """Fit the stages to one loop run, and return the model's and the transistors' loop figures."""
    response = runs.loop_gain(folder, env, lp)
    stages, fit = loop.fit_stages(response["frequency"], response["vd"], response["o1"], response["a"],
                                  response["out"], response["g7"], gm1, LOAD)
    model_loop = loop.margins(loop.loop_gain(stages))
    try:
        measured_loop = loop_figures(response["frequency"], response["loop"])
    except MeasureError as error:
        raise spice.SimulationError(f"loop gain{' in the low-power mode' if lp else ''}: {error}") from None
    return model_loop, measured_loop, stages, fit


def trim_model(folder, env, follower, lp=False):
    """Return the trim DAC's model (bit weights and bend) and its groups, at the follower's levels."""
    groups = runs.trimdac_groups(folder, env, follower["a"], follower["o1"], lp)
    weights = trimdac.bit_weights(groups["to_o1"], groups["to_a"], follower["slope_o1"], follower["slope_a"])
    linear = TrimDac(follower["offset_v"], weights)
    span = np.max(np.abs(linear.move(np.arange(64)))) / abs(follower["slope_o1"])
    currents, offsets = runs.follower_bend(folder, env, span, lp)
    k2, k3 = trimdac.bend(currents, offsets, follower["offset_v"], follower["slope_o1"])
    return TrimDac(follower["offset_v"], weights, k2, k3), linear, groups, span


def low_power_figures(folder, env):
    """Loop figures and code step of the model and the transistors with lp_on high."""
    follower = runs.follower_midscale(folder, env, lp=True)
    trim, _, _, _ = trim_model(folder, env, follower, lp=True)
    ends = runs.follower_offsets(folder, env, codes=[0, 63], lp=True)
    model_loop, measured_loop, stages, _ = loop_figures_of(folder, env, follower["gm1"], lp=True)
    return {"gm1": follower["gm1"], "model_lsb": trim.lsb, "lsb": (ends[0] - ends[1]) / 63,
            "model_loop": model_loop, "measured_loop": measured_loop, "stages": stages}


def main():
    started = time.monotonic()
    env = spice.environment()
    folder = env["SIGNOFF_DIR"]
    vccd = float(env["SIGNOFF_VCCD"])
    seed = env["SIGNOFF_SEED"] or "none, the nominal part"
    step(f"{env['SIGNOFF_CORNER']}, seed {seed}, in {folder}")

    # Follower at code 32, and gm1 and the mirror from test currents
    step("follower offset and gm1 at code 32")
    follower = runs.follower_midscale(folder, env)
    gm1 = follower["gm1"]
    mirror_gain = -follower["slope_a"] / follower["slope_o1"]

    # Bit weights from the trim DAC's own groups, and the bend of the pair over the trim span
    step("trim DAC groups at the follower's levels of a and o1, and the follower's bend")
    trim, linear, groups, span = trim_model(folder, env, follower)
    weights, k2, k3 = trim.weights, trim.k2, trim.k3
    unit_current = np.sum(groups["to_o1"] + groups["to_a"]) / (2 * 63)

    # Balance at every code in calibration, without the clamps
    step("comparator balance at every code")
    trips = runs.trip_currents(folder, env)

    # Comparator held at the balance of the code nearest it
    nearest = int(np.argmin(np.abs(trips["trip_a"])))
    balance = trips["trip_a"][nearest]
    step(f"comparator gain, noise and recovery at code {nearest}")
    small_signal = runs.comparator_small_signal(folder, env, nearest, balance, vccd)
    recovery = runs.comparator_recovery(folder, env, nearest, balance, vccd)
    strobe = comparator_model.read_recovery(gm1, small_signal, recovery)

    # Latch's trip, from where out alone puts it
    start = balance - gm1 * strobe["out_shift_v"]
    step(f"latch's trip at code {nearest}, from {1e9 * start:.3f} nA")
    latch_current, _ = runs.latch_trip(folder, env, nearest, start, vccd, gm1, report=step)
    comparator, recovery_figures = comparator_model.from_runs(trips["trip_a"], gm1, small_signal, strobe,
                                                              latch_current, runs.NOISE_LOW_HZ)

    # Loop gain at full power and in the low-power mode
    step("loop gain and stage fits")
    model_loop, measured_loop, stages, fit = loop_figures_of(folder, env, gm1)
    step("follower, trim DAC and loop gain in the low-power mode")
    low_power = low_power_figures(folder, env)

    # Mismatch statistics from the kit
    pair = kit.sigma_vth(*kit.group(STAGE1, "rajamp_stage1", "inp_i"))
    mirror = kit.sigma_vth(*kit.group(STAGE1, "rajamp_stage1", "a", "a"))
    unit_model, unit_width, unit_length, _ = kit.group(TRIMDAC, "rajamp_trimdac", "vbn_trim", "g5")
    units = kit.group_sizes(TRIMDAC, "rajamp_trimdac", "vbn_trim", [f"g{bit}" for bit in range(6)])
    gm_over_id, _ = runs.unit_gm_over_id(folder, env, follower["vbn_trim"], unit_model, unit_width,
                                         unit_length)
    sigma_unit = gm_over_id * kit.sigma_vth(unit_model, unit_width, unit_length)
    sigma_offset = draws.offset_sigma(pair, mirror, fit["mirror_gain"])

    # Follower offset at which the comparator balances, at the code nearest the follower's balance
    trip_code = int(np.clip(32 + np.floor(trim.offset_32 / trim.lsb + 0.5), 0, 63))
    trip_error = trim.offset[trip_code] - comparator.trip[trip_code] + comparator.shift

    # Search of the model at this seed
    model_code, trials = search(comparator.out_high)
    model_residual = trim.residual(model_code)

    # Transistor calibration at this seed, and the follower at every code to hold the prediction against
    step("transistor calibration with the logic in the loop")
    transistor = runs.transistor_calibration(folder, env)
    step("follower offset at every code, for comparison only")
    measured = runs.follower_offsets(folder, env)
    measured_lsb = (measured[0] - measured[-1]) / 63
    miss = trim.offset - measured
    worst = int(np.argmax(np.abs(miss)))

    # Draws
    step(f"{draws.DRAWS} draws of the kit's mismatch and the comparator noise")
    residual, _ = draws.residuals(trim, comparator, sigma_offset, sigma_unit, units)
    np.savetxt(f"{folder}/draws.txt", 1e3 * residual, fmt="%.5f",
               header=f"residual offset (mV) of {draws.DRAWS} model draws, seed {draws.DRAW_SEED}")

    # Figures
    print()
    show("model_code", model_code)
    show("transistor_code", transistor["code"])
    show("model_residual_mv", 1e3 * model_residual)
    show("transistor_residual_mv", transistor["residual_mv"])
    show("residual_error_mv", abs(1e3 * model_residual - transistor["residual_mv"]))
    show("residual_sigma_mv", 1e3 * np.std(residual))
    show("residual_mean_mv", 1e3 * np.mean(residual))
    show("model_raw_mv", 1e3 * trim.offset_32)
    show("transistor_raw_mv", transistor["raw_mv"])
    show("model_lsb_mv", 1e3 * trim.lsb)
    show("lsb_mv", 1e3 * measured_lsb)
    show("prediction_error_max_mv", 1e3 * abs(miss[worst]))
    show("prediction_error_code", worst)
    show("linear_error_max_mv", 1e3 * np.max(np.abs(linear.offset - measured)))
    for bit, weight in enumerate(weights):
        show(f"weight{bit}_mv", 1e3 * weight)
    show("unit_na", 1e9 * unit_current)
    show("centring_na", 1e9 * groups["centring"])
    show("centring_mv", 1e3 * groups["centring"] / gm1)
    show("mirror_gain", mirror_gain)
    show("bend_k2", k2)
    show("bend_k3", k3)
    show("bend_span_na", 1e9 * span)
    show("gm1_us", 1e6 * gm1)
    show("trip_nearest_mv", 1e3 * comparator.trip[model_code])
    show("trip_distance_mv", 1e3 * np.mean(comparator.trip - trim.offset))
    show("trip_shift_mv", 1e3 * comparator.shift)
    show("out_shift_mv", 1e3 * recovery_figures["out_shift_v"])
    show("detector_lag_mv", 1e3 * recovery_figures["detector_lag_v"])
    show("balance_code", nearest)
    show("latch_trip_na", 1e9 * latch_current)
    show("trip_error_code", trip_code)
    show("trip_error_uv", 1e6 * trip_error)
    show("strobe_ns", 1e9 * (recovery_figures["strobe_s"] - runs.CLOCK_EDGE))
    show("window_ns", 1e9 * recovery_figures["window_s"])
    show("comparator_gain", comparator.gain)
    show("comparator_a1", recovery_figures["a1"])
    show("decision_gain", recovery_figures["decision_gain"])
    show("decision_gain_share", recovery_figures["decision_gain"] / comparator.gain)
    show("preset_error_mv", 1e3 * recovery_figures["preset_error_v"])
    show("out_preset_error_mv", 1e3 * recovery_figures["out_preset_error_v"])
    show("recovery_left_mv", 1e3 * recovery_figures["left_v"])
    show("comparator_noise_mv", 1e3 * comparator.noise)
    show("noise_bandwidth_mhz", 1e-6 * recovery_figures["noise_bandwidth_hz"])
    show("offset_sigma_mv", 1e3 * sigma_offset)
    show("unit_sigma_pct", 100 * sigma_unit)
    show("model_gain_db", model_loop["gain_db"])
    show("gain_db", measured_loop["gain_db"])
    show("model_ugb_mhz", model_loop["ugb_mhz"])
    show("ugb_mhz", measured_loop["ugb_mhz"])
    show("model_pm_deg", model_loop["pm_deg"])
    show("pm_deg", measured_loop["pm_deg"])
    show("a1", stages.a1)
    show("a2", stages.a2)
    show("gm6_us", 1e6 * stages.gm6)
    show("gm7_us", 1e6 * stages.gm7)
    show("g7_gain", stages.g7_gain)
    show("g7_pole_mhz", stages.g7_hz / 1e6)
    show("cc_pf", 1e12 * stages.cc)
    show("c1_pf", 1e12 * stages.c1)
    show("c2_pf", 1e12 * stages.c2)
    show("rz_kohm", 1e-3 * stages.rz)
    show("gb_mhz", stages.gb / (2 * np.pi) / 1e6)
    show("output_pole_mhz", stages.p2 / (2 * np.pi) / 1e6)
    show("rz_zero_mhz", stages.z / (2 * np.pi) / 1e6)
    show("mirror_pole_mhz", stages.mirror_hz / 1e6)
    show("fit_rms_pct", 100 * fit["fit_rms"])
    show("gm1_lp_us", 1e6 * low_power["gm1"])
    show("model_gain_lp_db", low_power["model_loop"]["gain_db"])
    show("gain_lp_db", low_power["measured_loop"]["gain_db"])
    show("model_ugb_lp_mhz", low_power["model_loop"]["ugb_mhz"])
    show("ugb_lp_mhz", low_power["measured_loop"]["ugb_mhz"])
    show("model_pm_lp_deg", low_power["model_loop"]["pm_deg"])
    show("pm_lp_deg", low_power["measured_loop"]["pm_deg"])
    show("model_lsb_lp_mv", 1e3 * low_power["model_lsb"])
    show("lsb_lp_mv", 1e3 * low_power["lsb"])
    print("model: trials " + " ".join(f"{trial:06b}" for trial in trials))
    print("model: trip (mV) " + " ".join(f"{1e3 * value:.3f}" for value in comparator.trip))
    print("model: offset (mV) " + " ".join(f"{1e3 * value:.3f}" for value in trim.offset))
    print("model: transistor offset (mV) " + " ".join(f"{1e3 * value:.3f}" for value in measured))
    show("model_seconds", time.monotonic() - started, 4)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loop.ParameterError, comparator_model.ComparatorError,
            kit.KitError, ValueError) as error:
        sys.exit(f"model: {error}")
