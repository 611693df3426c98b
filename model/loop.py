# Loop gain of the follower from the stages' small-signal parameters

from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import least_squares

FIT_LOW_HZ = 10.0
FIT_HIGH_HZ = 30e6
MIRROR_LOW_HZ = 100e3
GATE_HIGH_HZ = 10e6


class ParameterError(ValueError):
    pass


@dataclass
class Stages:
    """Small-signal parameters of the two stages, in S, F and ohm."""
    gm1: float
    g1: float
    c1: float
    mirror_hz: float
    gm6: float
    gm7: float
    g7_gain: float
    g7_hz: float
    g2: float
    c2: float
    cc: float
    rz: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ParameterError(f"stage parameter {name} is {value!r}, not a number")
            if not np.isfinite(value) or value <= 0:
                raise ParameterError(f"stage parameter {name} is {value!r}, not a positive number")

    @classmethod
    def from_mapping(cls, values, source="stage parameters"):
        """Build the stages from a mapping of names to numbers, naming what is missing."""
        names = list(cls.__dataclass_fields__)
        missing = [name for name in names if name not in values]
        if missing:
            raise ParameterError(f"{source}: {', '.join(missing)} missing")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ParameterError(f"{source}: unknown parameter {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    # Derived figures
    @property
    def a1(self):
        return self.gm1 / self.g1

    @property
    def gm_out(self):
        """Output stage's transconductance at DC, gm6 + gm7 k7."""
        return self.gm6 + self.gm7 * self.g7_gain

    @property
    def a2(self):
        return self.gm_out / self.g2

    @property
    def gb(self):
        return self.gm1 / self.cc

    @property
    def p1(self):
        return self.gb / (self.a1 * self.a2)

    @property
    def p2(self):
        return self.gm_out * self.cc / (self.c1 * self.c2 + self.cc * (self.c1 + self.c2))

    @property
    def z(self):
        """Rz zero in rad/s, negative in the left half plane."""
        return 1 / (self.cc * (1 / self.gm_out - self.rz))

    @property
    def p3(self):
        return 1 / (self.rz * self.c1)

    @property
    def pm_mirror(self):
        return 2 * np.pi * self.mirror_hz

    @property
    def p7(self):
        return 2 * np.pi * self.g7_hz


def read_stages(path):
    """Read stage parameters from lines 'name = number' (SI units, # for comments)."""
    values = {}
    for number, line in enumerate(open(path, encoding="utf-8"), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = text.partition("=")
        if not equals:
            raise ParameterError(f"{path}:{number}: expected 'name = number', got {text!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name.strip()} is {value.strip()!r}, "
                                 "not a number") from None
    return Stages.from_mapping(values, str(path))


def loop_gain(stages):
    """Return the follower's loop gain T(s) as a transfer function.

    T(s) = gm1 M(s) (Gm(s) - s Cc (1 - Gm(s) Rz))
           / ((G1 + s C1)(G2 + s C2)(1 + s Rz Cc) + s Cc (G1 + G2 + Gm(s) + s (C1 + C2)))
    with the mirror's doublet M(s) = (1 + s / 2pm) / (1 + s / pm) and the
    output stage's transconductance Gm(s) = gm6 + gm7 k7 / (1 + s / p7),
    where k7 / (1 + s / p7) is v(g7) / v(o1) through the class-AB control.
    Numerator and denominator are both multiplied by (1 + s / p7) below.
    """
    s = control.tf("s")
    mirror = (1 + s / (2 * stages.pm_mirror)) / (1 + s / stages.pm_mirror)
    gate = 1 + s / stages.p7
    output = stages.gm6 * gate + stages.gm7 * stages.g7_gain
    numerator = output - s * stages.cc * (gate - output * stages.rz)
    first = stages.g1 + s * stages.c1
    second = stages.g2 + s * stages.c2
    miller = s * stages.cc * ((stages.g1 + stages.g2 + s * (stages.c1 + stages.c2)) * gate + output)
    denominator = first * second * (1 + s * stages.rz * stages.cc) * gate + miller
    return stages.gm1 * mirror * numerator / denominator


def poles_hz(stages):
    """Return the four poles of T(s) without the mirror, in Hz, lowest first."""
    transfer = loop_gain(stages)
    roots = np.sort(np.abs(control.poles(transfer))) / (2 * np.pi)
    mirror = np.argmin(np.abs(roots - stages.mirror_hz))
    return np.delete(roots, mirror)


def margins(transfer):
    """Return DC gain in dB, unity-gain frequency in MHz and phase margin in degrees."""
    _, phase_margin, _, _, crossover, _ = control.stability_margins(transfer, returnall=False)
    if not np.isfinite(crossover):
        raise ParameterError("the loop gain never crosses unity")
    gain_db = 20 * np.log10(abs(control.evalfr(transfer, 0)))
    return {"gain_db": gain_db, "ugb_mhz": crossover / (2 * np.pi) / 1e6, "pm_deg": phase_margin}


def response(transfer, frequency):
    """Return T(j 2 pi f) at each frequency."""
    return np.array([control.evalfr(transfer, 2j * np.pi * f) for f in frequency])


def fit_stages(frequency, vd, o1, a, out, g7, gm1, load):
    """Fit the stage parameters to the node voltages of one AC run.

    vd is the differential input at the pair's gates, o1, a, out and g7 the
    node voltages, all complex at each frequency, gm1 the pair's
    transconductance from a DC run and load the bench's own capacitor on out.
    These two set the absolute scale of the admittances, which node voltages
    alone leave open.
    """
    frequency = np.asarray(frequency, float)
    keep = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if keep.sum() < 20:
        raise ParameterError(f"only {keep.sum()} points between {FIT_LOW_HZ:g} and {FIT_HIGH_HZ:g} Hz")
    s = 2j * np.pi * frequency[keep]
    vd, o1, a, out, g7 = (np.asarray(vector, complex)[keep] for vector in (vd, o1, a, out, g7))

    # Mirror pole from the diode node, a / vd = k / (1 + s / pm)
    # Below the dominant pole o1 swings by A1 vd and moves the pair's common
    # source, which changes a as well, so the mirror is fitted above it.
    upper = np.abs(s) >= 2 * np.pi * MIRROR_LOW_HZ
    mirror_gain, pm = _single_pole(s[upper], a[upper] / vd[upper], "the mirror node")
    mirror = (1 + s / (2 * pm)) / (1 + s / pm)

    # Pole at g7 from v(g7) / v(o1) = k7 / (1 + s / p7)
    # Above about 10 MHz the control devices' own capacitances add phase that
    # one pole cannot follow, so the fit stops there, near GB.
    band = np.abs(s) <= 2 * np.pi * GATE_HIGH_HZ
    g7_gain, p7 = _single_pole(s[band], g7[band] / o1[band], "g7")
    if g7_gain <= 0:
        raise ParameterError(f"v(g7) / v(o1) is {g7_gain:.3g} at DC, so M7 works against M6")
    gate = g7_gain / (1 + s / p7)

    # Starting point from the response's landmarks, gm6 and gm7 k7 equal
    low = 0
    a1 = abs(o1[low] / vd[low])
    a2 = abs(out[low] / o1[low])
    crossing = np.flatnonzero(np.abs(out / vd) < 1)
    if len(crossing) == 0:
        raise ParameterError("|out / vd| never falls below 1 in the fitted band")
    cc = gm1 / abs(s[crossing[0]])
    middle = int(np.argmin(np.abs(np.abs(s) - np.abs(s[crossing[0]]) / 10)))
    gm_out = abs(out[middle] / o1[middle]) * abs(s[middle]) * (load + cc)
    start = np.log([gm1 / a1, 0.5e-12, cc, gm_out / 2, gm_out / (2 * g7_gain), gm_out / a2, 0.3e-12,
                    (1 + load / cc) / gm_out])

    # Both node voltages against the two-node circuit driven by the measured vd
    def predict(values):
        g1, c1, cc, gm6, gm7, g2, wiring, rz = np.exp(values)
        branch = s * cc / (1 + s * rz * cc)
        y11 = g1 + s * c1 + branch
        y12 = -branch
        y21 = gm6 + gm7 * gate - branch
        y22 = g2 + s * (load + wiring) + branch
        drive = -gm1 * mirror * vd
        determinant = y11 * y22 - y12 * y21
        return drive * y22 / determinant, -drive * y21 / determinant

    def residuals(values):
        o1_model, out_model = predict(values)
        return _split(np.concatenate([o1_model / o1 - 1, out_model / out - 1]))

    # Rz from several starts, because the zero and the third pole trade off
    # The out node's own capacitance is bounded to 1 pF beside the load. Left
    # free, it runs away together with gm6, gm7 and G2, whose ratios alone
    # the node voltages fix.
    lower = np.log([1e-9, 1e-15, 1e-14, 1e-6, 1e-6, 1e-9, 1e-16, 1.0])
    upper = np.log([1e-3, 1e-10, 1e-10, 1e-1, 1e-1, 1e-3, 1e-12, 1e6])
    tries = []
    for factor in (0.1, 0.3, 1.0, 3.0):
        guess = np.clip(start + np.log([1, 1, 1, 1, 1, 1, 1, factor]), lower + 1e-9, upper - 1e-9)
        tries.append(least_squares(residuals, guess, bounds=(lower, upper), method="trf", max_nfev=4000))
    found = min(tries, key=lambda result: result.cost)
    if not found.success:
        raise ParameterError(f"the stage fit did not converge ({found.message})")
    g1, c1, cc, gm6, gm7, g2, wiring, rz = np.exp(found.x)
    error = np.sqrt(np.mean(found.fun ** 2))
    stages = Stages(gm1=gm1, g1=g1, c1=c1, mirror_hz=pm / (2 * np.pi), gm6=gm6, gm7=gm7,
                    g7_gain=g7_gain, g7_hz=p7 / (2 * np.pi), g2=g2, c2=load + wiring, cc=cc, rz=rz)
    return stages, {"mirror_gain": mirror_gain, "fit_rms": error}


def _single_pole(s, ratio, node):
    """Fit ratio = k / (1 + s / p), linear in k and 1/p, and return k and p in rad/s."""
    rows = np.column_stack([np.ones_like(ratio), -s * ratio]) / np.abs(ratio)[:, None]
    gain, inverse_pole = _real_lstsq(rows, ratio / np.abs(ratio))
    if inverse_pole <= 0:
        raise ParameterError(f"{node} shows no pole in the fitted band")
    return gain, 1 / inverse_pole


def _split(matrix):
    return np.concatenate([matrix.real, matrix.imag])


def _real_lstsq(matrix, target):
    return np.linalg.lstsq(_split(matrix), _split(target), rcond=None)[0]
