# ---------------------------------------------------------------- mulvira/iip3.py
# Two-tone IIP3 of the transistors against the model
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from mulvira import model, spice, twotone

DECK = spice.ROOT / "bench" / "iip3.sp"


def two_tone(files):
    """Run bench/iip3.sp on the cells that signoff gave, return its figures."""
    title, body = DECK.read_text().split("\n", 1)
    folder = files["SIGNOFF_DIR"] / "twotone"
    text = model.deck(title.lstrip("* "), body, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"])
    try:
        log = spice.run(text, folder, "run")
    except spice.SpiceError as error:
        raise model.ModelError(f"two-tone run failed: {error}") from None
    try:
        return twotone.measure(folder, log)
    except twotone.TwoToneError as error:
        raise model.ModelError(f"two-tone: {error}") from None


def error_db(model_dbm, transistors_dbm):
    """Model less transistors, IIP3 in dB."""
    return model_dbm - transistors_dbm


def main():
    try:
        files = model.signoff_files()

        # the two-tone run beside the model's runs, one after another, so two
        # ngspice processes at most and no longer than the two-tone alone
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(two_tone, files)
            found = pool.submit(model.evaluate, files, 1)
            figures, found = transistors.result(), found.result()

        figures["model_iip3_dbm"] = found["figures"]["iip3_dbm"]
        figures["error_db"] = error_db(figures["model_iip3_dbm"], figures["iip3_dbm"])
        if not all(math.isfinite(value) for value in figures.values()):
            raise model.ModelError(f"figure is not finite: {figures}")
    except (model.ModelError, spice.SpiceError) as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(model.report(found), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
