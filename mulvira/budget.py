# ---------------------------------------------------------------- mulvira/budget.py
# Gain, noise and IIP3 budget ahead of sizing
import math
import sys
import tomllib

from mulvira import spice

# ---------------------------------------------------------------- constants
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_K = 290.0
SOURCE_OHM = 50.0
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY

# ---------------------------------------------------------------- first-cut design values
SWITCH_RON = 4.0          # ohm, series switch on resistance
ESD_CAP = 55e-15          # F, diode pair at ant
LG = 10.2e-9              # H
LS = 0.5e-9               # H
GM1 = 45e-3               # S, stage 1 at 27 C
ID1 = 3.8e-3              # A, stage 1
CT = 0.4e-12              # F, M1 gate-source capacitance with Cex
LD1 = 2.1e-9              # H
DIVIDER = 0.15            # Cc/(Cc+Cp), M3's gate capacitance included
GM2 = 27e-3               # S, stage 2 at 27 C
LS2 = 0.8e-9              # H
LD2 = 1.5e-9              # H
RBIAS = 10e3              # ohm, rppd gate bias Rb1 and Rb2 at typical sheet
MIXER_BIAS = 10e3         # ohm, rppd bias resistor of the mixer model
COIL_Q = 10.0             # every coil, at 2.44 GHz
GAMMA = 1.0               # channel noise factor
GM_REFERENCE_C = 27.0     # temperature of GM1 and GM2
GM_SPAN_DB = 3.5          # gm rise from 85 C to -40 C at fixed current
SWITCH_IIP3_DBM = 20.0    # at the antenna, bootstrapped gates

# sg13_lv_nmos at L = 0.13 um and 27 C, from 0.5 mV DC sweeps at M1's current
# density and Vds 0.55 V and at M3's density and Vds 1.2 V (fifth-order fit of
# ID(Vgs) at the bias point): gm at fixed current relative to tt, and the
# gate-referred intercept amplitudes of M1 and M3. The same sweeps at -40 and
# 85 C moved each intercept by under 7 %, so it is held over temperature.
PROCESS = {
    "tt": {"gm": 1.000, "viip3_m1": 0.49, "viip3_m3": 0.55},
    "ss": {"gm": 1.024, "viip3_m1": 0.53, "viip3_m3": 0.65},
    "ff": {"gm": 1.007, "viip3_m1": 0.47, "viip3_m3": 0.53},
}

# Sheet resistance of rppd at each res corner, from the kit's cornerRES.lib
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}

# ---------------------------------------------------------------- allocation
STAGES = ("switch and ESD", "stage 1 to M3's gate", "stage 2")

# gain window in dB, added noise factor at the antenna, IIP3 at the antenna in dBm
#
# This is the split written before the first sizing, the one that the sizing
# of the present design ran from, and the one the budget row judges. A split
# written after the stage figures are known is a new budget, which needs a new
# sizing run from it (doc/notes/budget-split.md keeps every split).
ALLOCATION = {
    "switch and ESD":       {"gain_db": (-0.8, None), "added": 0.26, "iip3_dbm": 15.0},
    "stage 1 to M3's gate": {"gain_db": (9.5, 11.0),  "added": 0.95, "iip3_dbm": -4.0},
    "stage 2":              {"gain_db": (5.0, None),  "added": 0.30, "iip3_dbm": -9.0},
    "cascade":              {"gain_db": (14.7, None), "added": 1.51, "iip3_dbm": -11.0},
}

BINDING = {"gain_db": "ss_hot", "added": "ss_hot", "iip3_dbm": "ff_cold"}


def specification():
    """Gain, noise figure and IIP3 rows of the specification, from the limits file."""
    with open(spice.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"gain_db": rows["gain"]["min"], "nf_db": rows["nf"]["max"],
            "iip3_dbm": rows["iip3"]["min"]}


# ---------------------------------------------------------------- resistor noise
def resistor_noise_factor(resistance, temperature_c, source_ohm=SOURCE_OHM, source_k=SOURCE_K):
    """Added noise factor of a resistor in series with the source."""
    return resistance * (temperature_c + KELVIN) / (source_ohm * source_k)


def referred_noise_factor(resistance, temperature_c, gain_db, source_ohm=SOURCE_OHM,
                          source_k=SOURCE_K):
    """Series resistor behind a voltage gain, referred to the source."""
    return resistor_noise_factor(resistance, temperature_c, source_ohm, source_k) / 10 ** (gain_db / 10)


def shunt_noise_factor(resistance, temperature_c, source_ohm=SOURCE_OHM, source_k=SOURCE_K):
    """Added noise factor of a resistor across the source."""
    return source_ohm * (temperature_c + KELVIN) / (resistance * source_k)


# ---------------------------------------------------------------- cascade
def dbm_to_mw(dbm):
    return 10 ** (dbm / 10)


def mw_to_dbm(mw):
    return 10 * math.log10(mw)


def cascade(stages):
    """Cascade gain, noise and intercept, each stage referred to the antenna.

    A stage gives gain_db, added (F - 1 at its own input) and iip3_dbm (at its own
    input). Every added factor and intercept is stated at the 50 ohm level of the
    antenna (node voltage squared over 50 ohm), so the power gain ahead of a stage
    is its voltage gain squared.
    """
    ahead_db = 0.0
    added = 0.0
    inverse_mw = 0.0
    referred = []
    for stage in stages:
        power = 10 ** (ahead_db / 10)
        stage_added = stage["added"] / power
        stage_iip3 = stage["iip3_dbm"] - ahead_db
        added += stage_added
        inverse_mw += 1 / dbm_to_mw(stage_iip3)
        referred.append({"name": stage.get("name", ""), "gain_db": stage["gain_db"],
                         "added": stage_added, "iip3_dbm": stage_iip3})
        ahead_db += stage["gain_db"]

    return {"gain_db": ahead_db, "factor": 1 + added, "added": added,
            "nf_db": 10 * math.log10(1 + added), "iip3_dbm": mw_to_dbm(1 / inverse_mw),
            "stages": referred}


# ---------------------------------------------------------------- first-order estimate
def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def coil(inductance):
    """Series impedance of a coil at the band centre, Q = COIL_Q."""
    reactance = OMEGA * inductance
    return complex(reactance / COIL_Q, reactance)


def tank_resistance(inductance):
    """Parallel loss resistance of a coil tuned at the band centre."""
    series = OMEGA * inductance / COIL_Q
    return series * (1 + COIL_Q ** 2)


def gm_scale(temperature_c):
    """gm at fixed current relative to GM_REFERENCE_C, linear in dB over temperature."""
    slope = GM_SPAN_DB / (85.0 - (-40.0))
    return 10 ** (slope * (GM_REFERENCE_C - temperature_c) / 20)


def estimate(corner):
    """First-order stage figures at one corner, as stages for cascade().

    This is an estimate from the design values above. Temperature and process
    move gm at fixed current, process moves the intercepts, the res corner
    moves the rppd resistors, and the capacitor corner is left out because the
    gains follow capacitor ratios.
    """
    setting = spice.corners()[corner]
    temperature = setting["temp"]
    kelvin = temperature + KELVIN
    thermal = 4 * BOLTZMANN * kelvin
    source_noise = BOLTZMANN * SOURCE_K * SOURCE_OHM
    device = PROCESS[setting["process"]]
    scale = gm_scale(temperature) * device["gm"]
    gm1 = GM1 * scale
    gm2 = GM2 * scale
    rbias = RBIAS * RPPD_SHEET[setting["res"]] / RPPD_SHEET["typ"]
    rmixer = MIXER_BIAS * RPPD_SHEET[setting["res"]] / RPPD_SHEET["typ"]

    # source and ESD pair as seen from the series switch
    z_esd = 1 / (1j * OMEGA * ESD_CAP)
    esd_division = z_esd / (SOURCE_OHM + z_esd)
    z_ahead = parallel(SOURCE_OHM, z_esd) + SWITCH_RON

    # stage 1 input loop
    z_lg = coil(LG)
    z_ls = coil(LS)
    z_ct = 1 / (1j * OMEGA * CT)
    z_transistor = z_ct + z_ls * (1 + gm1 * z_ct)
    z_input = z_lg + parallel(z_transistor, rbias)
    z_outside = parallel(z_ahead + z_lg, rbias)
    loop = z_outside + z_transistor
    gate_share = rbias / (rbias + z_ahead + z_lg)

    # switch gain, against half the source EMF
    switch_gain = 2 * esd_division * z_input / (z_ahead + z_input)

    # drain current per volt of available source voltage
    to_drain = 2 * esd_division * gate_share / loop * gm1 * z_ct

    # stage 1 noise, as drain currents per source
    drain_noise = {
        "Lg": thermal * z_lg.real * abs(gate_share / loop * gm1 * z_ct) ** 2,
        "Rb1": thermal / rbias * abs(z_outside / loop * gm1 * z_ct) ** 2,
        "Ls": thermal * z_ls.real * abs(gm1 * z_ct / loop) ** 2,
        "M1": thermal * GAMMA * gm1 * abs(1 - gm1 * z_ct * z_ls / loop) ** 2,
        "Ld1": thermal / tank_resistance(LD1),
    }
    stage1_added = sum(drain_noise.values()) / (abs(to_drain) ** 2 * source_noise)

    # stage 1 gain to M3's gate, tank at full Q
    stage1_gain = abs(to_drain / switch_gain) * tank_resistance(LD1) * DIVIDER

    # stage 1 intercept, series feedback through Ls at the tone
    feedback = gm1 * z_ls * z_ct / (z_outside + z_ct + z_ls)
    emf = device["viip3_m1"] * abs(1 + feedback) ** 1.5 * abs((z_outside + z_ct + z_ls) / z_ct) / abs(gate_share)
    stage1_iip3 = mw_to_dbm(1e3 * abs(emf / esd_division) ** 2 / (8 * SOURCE_OHM))

    # stage 2, Cgs of M3 left out of the degeneration
    z_ls2 = coil(LS2)
    gm_stage2 = gm2 / (1 + gm2 * z_ls2)
    load = parallel(tank_resistance(LD2), rmixer)
    stage2_gain = abs(gm_stage2) * load

    # divider tap impedance at M3's gate, tank tuned by the divider
    series_cap = 1 / (OMEGA ** 2 * LD1)
    coupling = series_cap / (1 - DIVIDER)
    shunt = series_cap / DIVIDER
    z_tap = parallel(coil(LD1) + 1 / (1j * OMEGA * coupling), 1 / (1j * OMEGA * shunt), rbias)

    gate_noise = {
        "M3": thermal * GAMMA / gm2,
        "Ls2": thermal * z_ls2.real,
        "Rb2": thermal / rbias * abs(z_tap) ** 2,
        "Ld2": thermal / tank_resistance(LD2) / abs(gm_stage2) ** 2,
        "mixer bias": thermal / rmixer / abs(gm_stage2) ** 2,
    }
    stage2_added = sum(gate_noise.values()) / source_noise

    viip3_m3 = device["viip3_m3"] * abs(1 + gm2 * z_ls2) ** 1.5
    stage2_iip3 = mw_to_dbm(1e3 * viip3_m3 ** 2 / (2 * SOURCE_OHM))

    # stage 1 figures are computed at the antenna, so move them to its own input
    switch_db = 20 * math.log10(abs(switch_gain))
    return [
        {"name": STAGES[0], "gain_db": switch_db,
         "added": resistor_noise_factor(SWITCH_RON, temperature) / abs(esd_division) ** 2,
         "iip3_dbm": SWITCH_IIP3_DBM},
        {"name": STAGES[1], "gain_db": 20 * math.log10(stage1_gain),
         "added": stage1_added * abs(switch_gain) ** 2,
         "iip3_dbm": stage1_iip3 + switch_db},
        {"name": STAGES[2], "gain_db": 20 * math.log10(stage2_gain),
         "added": stage2_added, "iip3_dbm": stage2_iip3},
    ]


def allocation_cascade():
    """Cascade of the stages at the edges of their allocation, each already at the antenna."""
    stages = [ALLOCATION[name] for name in STAGES]
    inverse_mw = sum(1 / dbm_to_mw(stage["iip3_dbm"]) for stage in stages)
    added = sum(stage["added"] for stage in stages)
    return {"gain_db": sum(stage["gain_db"][0] for stage in stages), "added": added,
            "nf_db": 10 * math.log10(1 + added), "iip3_dbm": mw_to_dbm(1 / inverse_mw)}


# ---------------------------------------------------------------- margins
def margins(figures, allocation):
    """Margin of antenna-referred figures to one allocation row, positive when met."""
    low, high = allocation["gain_db"]
    gain = figures["gain_db"] - low
    if high is not None:
        gain = min(gain, high - figures["gain_db"])
    return {"gain_db": gain, "added": allocation["added"] - figures["added"],
            "iip3_dbm": figures["iip3_dbm"] - allocation["iip3_dbm"]}


def corner_report(corner):
    result = cascade(estimate(corner))
    rows = specification()
    spec = {"gain_db": result["gain_db"] - rows["gain_db"], "nf_db": rows["nf_db"] - result["nf_db"],
            "iip3_dbm": result["iip3_dbm"] - rows["iip3_dbm"]}
    lines = [
        f"{corner} ({spice.corners()[corner]['temp']:g} C), first-order estimate",
        f"  {'stage':22s} {'gain dB':>8s} {'margin':>7s} {'added F':>8s} {'margin':>7s}"
        f" {'IIP3 dBm':>9s} {'margin':>7s}",
    ]
    for stage in result["stages"] + [{"name": "cascade", **result}]:
        margin = margins(stage, ALLOCATION[stage["name"]])
        lines.append(f"  {stage['name']:22s} {stage['gain_db']:8.2f} {margin['gain_db']:+7.2f}"
                     f" {stage['added']:8.3f} {margin['added']:+7.3f}"
                     f" {stage['iip3_dbm']:9.2f} {margin['iip3_dbm']:+7.2f}")
    lines.append(f"  {'specification':22s} {result['gain_db']:8.2f} {spec['gain_db']:+7.2f}"
                 f" {'NF ' + format(result['nf_db'], '.2f'):>8s} {spec['nf_db']:+7.2f}"
                 f" {result['iip3_dbm']:9.2f} {spec['iip3_dbm']:+7.2f}")
    return "\n".join(lines), result, spec


def allocation_report():
    lines = [
        "Allocation (gain and noise bind at ss_hot, IIP3 at ff_cold; noise and IIP3 at the antenna)",
        f"  {'stage':22s} {'gain dB':>12s} {'added F':>8s} {'IIP3 dBm':>9s}",
    ]
    for name, row in ALLOCATION.items():
        low, high = row["gain_db"]
        window = f"{low:g} to {high:g}" if high is not None else f">= {low:g}"
        lines.append(f"  {name:22s} {window:>12s} {row['added']:8.2f} {row['iip3_dbm']:9.1f}")
    rows = specification()
    lines.append(f"  {'specification':22s} {'>= ' + format(rows['gain_db'], 'g'):>12s}"
                 f" {'NF ' + format(rows['nf_db'], 'g'):>8s} {rows['iip3_dbm']:9.1f}")
    return "\n".join(lines)


def main():
    print(allocation_report())
    for corner in spice.corners():
        print()
        print(corner_report(corner)[0])
    return 0


if __name__ == "__main__":
    sys.exit(main())
