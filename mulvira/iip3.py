# ---------------------------------------------------------------- mulvira/iip3.py
# Two-tone IIP3 of the transistors against the model
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from mulvira import model, spice, twotone

DECK = spice.ROOT / "bench" / "iip3.sp"


def run_level(files, tone_dbm):
    """Run bench/iip3.sp at one tone level, return its fundamental and IM3."""
    title, body = DECK.read_text().split("\n", 1)
    folder = twotone.level_folder(files["SIGNOFF_DIR"] / "twotone", tone_dbm)
    title = title.lstrip("* ").replace("tone_dbm", f"{tone_dbm:g}")
    text = model.deck(title, twotone.level_deck(body, tone_dbm), files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"])
    try:
        spice.run(text, folder, "run")
    except spice.SpiceError as error:
        raise model.ModelError(f"two-tone run at {tone_dbm:g} dBm failed: {error}") from None
    return twotone.read_level(folder, tone_dbm)


def error_db(model_dbm, transistors_dbm):
    """Model less transistors, IIP3 in dB."""
    return model_dbm - transistors_dbm


def main():
    try:
        files = model.signoff_files()

        # The model's runs go one after another beside the two-tone pair, so
        # three ngspice processes at most, each on one thread.
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(twotone.step_levels, lambda tone_dbm: run_level(files, tone_dbm))
            found = pool.submit(model.evaluate, files, 1)
            stepped, found = transistors.result(), found.result()
        model.check_found(found)

        figures = dict(stepped["figures"])
        figures["model_iip3_dbm"] = found["figures"]["iip3_dbm"]
        figures["budget_misses"] = found["figures"]["budget_misses"]
        figures["error_db"] = error_db(figures["model_iip3_dbm"], figures["iip3_dbm"])
        if not all(math.isfinite(value) for value in figures.values()):
            raise model.ModelError(f"figure is not finite: {figures}")
    except twotone.TwoToneError as error:
        if isinstance(error, twotone.UnsettledError):
            print(twotone.report(error.stepped), file=sys.stderr)
        print(f"iip3: two-tone: {error}", file=sys.stderr)
        return 1
    except (model.ModelError, spice.SpiceError) as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(twotone.report(stepped), file=sys.stderr)
    print(model.report(found), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
