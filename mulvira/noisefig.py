# ---------------------------------------------------------------- mulvira/noisefig.py
# Noise figure from an ngspice noise log
import math
import re
import sys

from mulvira import spice

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
SOURCE_OHM = "source_ohm"
SOURCE_NOISY = "source_noisy"

# the specification's noise-figure row, for the 0/1 figure of the mismatch rows
NF_ROW_DB = 4.5


class NoiseFigureError(ValueError):
    pass


def printed(log_text, name):
    """Every value printed as 'name = value', as floats, at least one."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.M | re.I)
    texts = pattern.findall(log_text)
    if not texts:
        raise NoiseFigureError(f"{name} is missing from the log")

    values = []
    for text in texts:
        try:
            value = float(text)
        except ValueError:
            raise NoiseFigureError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise NoiseFigureError(f"{name} is not finite: {text}")
        values.append(value)

    # a log may print the same plot twice, but never two different answers
    if any(value != values[0] for value in values):
        raise NoiseFigureError(f"{name} appears with different values: {texts}")
    return values[0]


def positive(log_text, name):
    value = printed(log_text, name)
    if value <= 0:
        raise NoiseFigureError(f"{name} must be positive, got {value:g}")
    return value


def noise_factor(input_density, source_ohm):
    """F of a silent source: input-referred density over that of Rs at 290 K."""
    if not (input_density > 0 and source_ohm > 0):
        raise NoiseFigureError(f"need a positive density and source, got {input_density:g} "
                               f"and {source_ohm:g} ohm")
    return 1 + input_density ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm)


def measure(log_text):
    """Noise figure in dB, the source's share of the output noise power, transfer in dB.

    The source resistor must be silent in the deck (noisy=0). Its noise at
    290 K is added here from the transfer, onoise over inoise.
    """
    source_ohm = positive(log_text, SOURCE_OHM)
    if printed(log_text, SOURCE_NOISY) != 0:
        raise NoiseFigureError(f"the source resistor must be noisy=0, the log gives {SOURCE_NOISY} != 0")
    total = positive(log_text, TOTAL)
    referred = positive(log_text, INPUT)

    factor = noise_factor(referred, source_ohm)
    transfer_db = 20 * math.log10(total / referred)
    return 10 * math.log10(factor), 1 / factor, transfer_db


def noise_figure_db(log_text):
    """Total output noise over the part due to the source resistor at 290 K, in dB."""
    return measure(log_text)[0]


def log_path(arguments):
    """The log given as the one argument, else run.log in $SIGNOFF_DIR."""
    given = spice.run_folder(arguments, "python3 -m mulvira.noisefig [LOG]", NoiseFigureError)
    return given if arguments else given / "run.log"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        path = log_path(arguments)
        if not path.is_file():
            raise NoiseFigureError(f"no log at {path}")
        nf_db, share, transfer_db = measure(path.read_text(errors="replace"))
    except NoiseFigureError as error:
        print(f"noisefig: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf_db:.4f}")
    print(f"source_share = {share:.6f}")
    print(f"transfer_db = {transfer_db:.4f}")
    print(f"meets_nf = {int(nf_db <= NF_ROW_DB)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
