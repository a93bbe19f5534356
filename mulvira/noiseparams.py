# ---------------------------------------------------------------- mulvira/noiseparams.py
# Noise parameters fitted to a source-pull log
import math
import re
import sys
from dataclasses import dataclass

import numpy

from mulvira import spice
from mulvira.noisefig import noise_factor

UNKNOWNS = 4
LEAST_POINTS = UNKNOWNS + 1
RESIDUAL_DB = 0.01
REFERENCE_OHM = 50.0
MATCH_OHM = 1e-3

COUNT = re.compile(r"^\s*pull_points\s*=\s*(.*?)\s*$", re.M)
POINT = re.compile(r"^\s*source point:(.*)$", re.M)
FIELDS = re.compile(r"^\s*rs_ohm\s+(\S+)\s+xs_ohm\s+(\S+)\s+inoise\s+(\S+)\s*$")


class NoiseParameterError(ValueError):
    pass


@dataclass
class Point:
    rs_ohm: float
    xs_ohm: float
    factor: float


@dataclass
class NoiseParameters:
    fmin: float
    rn_ohm: float
    zopt_ohm: complex
    residual_db: float

    def factor(self, zs_ohm):
        """F = Fmin + (Rn/Gs) |Ys - Yopt|^2 at the source impedance zs_ohm."""
        ys = 1 / complex(zs_ohm)
        return self.fmin + self.rn_ohm / ys.real * abs(ys - 1 / self.zopt_ohm) ** 2


def decibel(factor):
    return 10 * math.log10(factor)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NoiseParameterError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise NoiseParameterError(f"{what} is not finite: {text}")
    return value


# ---------------------------------------------------------------- log
def points(log_text):
    """The source points of a log, each with its noise factor for a source at 290 K."""
    counts = COUNT.findall(log_text)
    if not counts:
        raise NoiseParameterError("pull_points is missing from the log")
    if len(set(counts)) > 1:
        raise NoiseParameterError(f"pull_points appears with different values: {counts}")
    expected = number(counts[0], "pull_points")
    if expected != int(expected) or expected < 0:
        raise NoiseParameterError(f"pull_points is not a count: {counts[0]}")

    found = []
    for line in POINT.findall(log_text):
        fields = FIELDS.match(line)
        if not fields:
            raise NoiseParameterError(f"garbled source point:{line}")
        rs_ohm = number(fields.group(1), "rs_ohm")
        xs_ohm = number(fields.group(2), "xs_ohm")
        inoise = number(fields.group(3), "inoise")
        if rs_ohm <= 0 or inoise <= 0:
            raise NoiseParameterError(f"rs_ohm and inoise must be positive:{line}")
        found.append(Point(rs_ohm, xs_ohm, noise_factor(inoise, rs_ohm)))

    if len(found) != expected:
        raise NoiseParameterError(f"the log announces {int(expected)} source points and holds {len(found)}")
    return found


# ---------------------------------------------------------------- fit
def fit(pulled):
    """Fmin, Rn and Zopt by linear least squares.

    F = A + B/Rs + C |Zs|^2/Rs - D Xs/Rs is F = Fmin + (Rn/Gs)|Ys - Yopt|^2
    with A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2 and D = -2 Rn Bopt.
    Each row is scaled by 1/F, so the residual is relative.
    """
    if len(pulled) < LEAST_POINTS:
        raise NoiseParameterError(f"{len(pulled)} source points, the fit needs at least {LEAST_POINTS} "
                                  f"to check the residual of {UNKNOWNS} unknowns")

    rs = numpy.array([point.rs_ohm for point in pulled])
    xs = numpy.array([point.xs_ohm for point in pulled])
    factors = numpy.array([point.factor for point in pulled])
    basis = numpy.column_stack([numpy.ones_like(rs), 1 / rs, (rs ** 2 + xs ** 2) / rs, -xs / rs])
    weights = 1 / factors
    solution, _, rank, _ = numpy.linalg.lstsq(basis * weights[:, None], factors * weights, rcond=None)
    if rank < UNKNOWNS:
        raise NoiseParameterError(f"the source points span {rank} of the {UNKNOWNS} unknowns")

    constant, rn_ohm, magnitude, cross = solution
    if rn_ohm <= 0:
        raise NoiseParameterError(f"non-physical fit: Rn = {rn_ohm:.4g} ohm")
    bopt = -cross / (2 * rn_ohm)
    gopt_squared = magnitude / rn_ohm - bopt ** 2
    if gopt_squared <= 0:
        raise NoiseParameterError(f"non-physical fit: Gopt^2 = {gopt_squared:.4g} S^2")
    gopt = math.sqrt(gopt_squared)
    fmin = constant + 2 * rn_ohm * gopt
    if fmin < 1:
        raise NoiseParameterError(f"non-physical fit: Fmin = {fmin:.6g}")

    fitted = basis @ solution
    residual_db = float(numpy.max(numpy.abs(10 * numpy.log10(fitted / factors))))
    if not residual_db <= RESIDUAL_DB:
        raise NoiseParameterError(f"poor fit: a point lies {residual_db:.4f} dB off, "
                                  f"more than {RESIDUAL_DB} dB")
    return NoiseParameters(float(fmin), float(rn_ohm), 1 / complex(gopt, bopt), residual_db)


def measured_at(pulled, zs_ohm):
    """Noise factor of the points at zs_ohm, their mean if repeated."""
    near = [point.factor for point in pulled
            if abs(complex(point.rs_ohm, point.xs_ohm) - zs_ohm) < MATCH_OHM]
    if not near:
        raise NoiseParameterError(f"no source point at {zs_ohm:g} ohm")
    return sum(near) / len(near)


def figures(log_text):
    pulled = points(log_text)
    parameters = fit(pulled)
    nfmin_db = decibel(parameters.fmin)
    nf50_db = decibel(parameters.factor(REFERENCE_OHM))
    return {
        "nfmin_db": nfmin_db,
        "zopt_re_ohm": parameters.zopt_ohm.real,
        "zopt_im_ohm": parameters.zopt_ohm.imag,
        "rn_ohm": parameters.rn_ohm,
        "nf50_db": nf50_db,
        "nf50_measured_db": decibel(measured_at(pulled, REFERENCE_OHM)),
        "nf50_less_nfmin_db": nf50_db - nfmin_db,
        "fit_residual_db": parameters.residual_db,
    }


# ---------------------------------------------------------------- command
def log_path(arguments):
    """The log given as the one argument, else run.log in $SIGNOFF_DIR."""
    given = spice.run_folder(arguments, "python3 -m mulvira.noiseparams [LOG]", NoiseParameterError)
    return given if arguments else given / "run.log"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = log_path(arguments)
        if not path.is_file():
            raise NoiseParameterError(f"no log at {path}")
        found = figures(path.read_text(errors="replace"))
    except NoiseParameterError as error:
        print(f"noiseparams: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
