# ---------------------------------------------------------------- mulvira/budget.py
# Gain, noise and IIP3 budget ahead of sizing
import math
import sys
import tomllib

from mulvira import spice, values

# ---------------------------------------------------------------- constants
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SOURCE_K = 290.0
SOURCE_OHM = 50.0
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY

# ---------------------------------------------------------------- device constants
# sg13_lv_nmos at L = 0.13 um, tt and 27 C, from the gm/ID tables at the
# stages' densities (about 22 uA/um for M1 and 25 uA/um for M3)
GM_PER_AMP = {"M1": 9.7, "M3": 9.3}     # gm/ID, 1/V
CGS_PER_UM = 0.69e-15                   # F per um of gate width
RON_UM = 640.0                          # ohm um, RF NMOS switch on at vdd gate drive
ESD_CAP = 55e-15                        # F, the kit's diode pair at ant
MIXER_BIAS = 10e3                       # ohm, rppd bias resistor of the mixer model
COIL_Q = 10.0                           # every coil, at 2.44 GHz
GAMMA = 1.0                             # channel noise factor
GM_REFERENCE_C = 27.0                   # temperature of GM_PER_AMP
GM_SPAN_DB = 3.5                        # gm rise from 85 C to -40 C at fixed current
SWITCH_IIP3_DBM = 20.0                  # at the antenna, bootstrapped gates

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
RPPD_ENDS = 70e-6                       # ohm m, both contacts of an rppd over its width

# ---------------------------------------------------------------- splits
# blocks of the model, each with its own testbench
STAGES = ("switch and ESD", "stage 1 to M3's gate", "stage 2")

# parts of the split, one line each
PARTS = ("switch and ESD", "low-gain devices, off", "antenna to M3's gate", "M3's gate to the mixer")

# Third split, written on 2026-12-24 before the sizing that follows it.
# The switch is judged on its available gain, since its voltage ratio into
# lna_in measures the match. The voltage gain is split at M3's gate: half the
# antenna EMF to M3's gate (switch, match and stage 1 together), then M3's
# gate into the mixer load. The cascade line is at 2.44 GHz and carries the
# 2.2 dB droop to 2.48 GHz at ss_hot and 0.5 dB beside the 14 dB row. Every
# share holds at every locked corner; BINDING names where each is expected to
# bind. Gain in dB, added noise factor at the antenna, IIP3 at the antenna in
# dBm; None is no share.
SPLIT = {
    "switch and ESD":         {"available_db": -0.8,        "added": 0.20, "iip3_dbm": 20.0},
    "low-gain devices, off":  {"loss_db": 0.2,              "added": 0.10, "iip3_dbm": None},
    "antenna to M3's gate":   {"gain_db": (11.0, 16.0),     "added": 0.90, "iip3_dbm": -2.0},
    "M3's gate to the mixer": {"gain_db": (8.5, None),      "added": 0.35, "iip3_dbm": -9.0},
    "cascade":                {"gain_db": (16.7, None),     "added": 1.55, "iip3_dbm": -11.0},
}
ALLOCATION = SPLIT

BINDING = {"gain_db": "ss_hot", "added": "ss_hot", "iip3_dbm": "ff_cold"}

# First split, written with the first cut on 2026-12-22, kept as a record.
# Its switch line is a voltage ratio and its lower gain edges add to 13.7 dB,
# under its own 14.7 dB line (a listed miss in tests/test_budget.py).
FIRST_SPLIT = {
    "switch and ESD":       {"gain_db": (-0.8, None), "added": 0.26, "iip3_dbm": 15.0},
    "stage 1 to M3's gate": {"gain_db": (9.5, 11.0),  "added": 0.95, "iip3_dbm": -4.0},
    "stage 2":              {"gain_db": (5.0, None),  "added": 0.30, "iip3_dbm": -9.0},
    "cascade":              {"gain_db": (14.7, None), "added": 1.51, "iip3_dbm": -11.0},
}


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


def return_impedance(supply, sheet):
    """Decoupled supply return at the band centre: its rppd units in parallel, across its capacitance."""
    resistors, capacitance = supply
    resistance = 1 / sum(width / (sheet * length + RPPD_ENDS) for length, width in resistors)
    return parallel(resistance, 1 / (1j * OMEGA * capacitance))


def gm_scale(temperature_c):
    """gm at fixed current relative to GM_REFERENCE_C, linear in dB over temperature."""
    slope = GM_SPAN_DB / (85.0 - (-40.0))
    return 10 ** (slope * (GM_REFERENCE_C - temperature_c) / 20)


def design(folder=None):
    """Coils, divider, currents and widths of the netlists in blocks/ (or folder) as they stand."""
    def side(block, name):
        return values.square_side(block, name, folder)

    def squares(block, name):
        return values.parameter(block, name, "l", folder) / values.parameter(block, name, "w", folder)

    currents = values.stage_currents(folder)
    coupling, shunt = values.cmim(side("divider", "XCc")), values.cmim(side("divider", "XCp"))
    gate3 = CGS_PER_UM * values.array("lna2", "XM3", folder)[0]
    found = {name: values.coil(f"X{name.capitalize()}", folder) for name in ("lg", "ls", "ld1", "ld2", "ls2")}
    found.update({
        "id1": currents["M1"], "id3": currents["M3"],
        "ct": CGS_PER_UM * values.array("lna1", "XM1", folder)[0] + values.cmim(side("lna1", "XCex")),
        "divider": coupling / (coupling + shunt + gate3),
        "switch_ron": RON_UM / values.array("trsw", "XMser", folder)[0],
        "rb1_squares": squares("lna1", "XRb1"), "rb2_squares": squares("divider", "XRb2"),
        "vdd1": values.supply_return("XR1", "XC1", folder), "vdd2": values.supply_return("XR2", "XC2", folder),
    })
    return found


def estimate(corner, netlist=None):
    """First-order block figures at one corner, as stages for cascade().

    An estimate from the netlists' values (design()) and the device
    constants above. Temperature and process move gm at fixed current,
    process moves the intercepts, the res corner moves the rppd resistors,
    and the capacitor corner is left out because the gains follow capacitor
    ratios. The switch's entry also carries its available gain.
    """
    netlist = design() if netlist is None else netlist
    setting = spice.corners()[corner]
    temperature = setting["temp"]
    kelvin = temperature + KELVIN
    thermal = 4 * BOLTZMANN * kelvin
    source_noise = BOLTZMANN * SOURCE_K * SOURCE_OHM
    device = PROCESS[setting["process"]]
    scale = gm_scale(temperature) * device["gm"]
    gm1 = GM_PER_AMP["M1"] * netlist["id1"] * scale
    gm2 = GM_PER_AMP["M3"] * netlist["id3"] * scale
    sheet = RPPD_SHEET[setting["res"]]
    rb1 = sheet * netlist["rb1_squares"]
    rb2 = sheet * netlist["rb2_squares"]
    rmixer = MIXER_BIAS * sheet / RPPD_SHEET["typ"]
    ron = netlist["switch_ron"]

    # supply returns in series with the tank coils, their loss as a shunt at the drain
    return_shunt = {name: (OMEGA * netlist[coil_name]) ** 2 / return_impedance(netlist[name], sheet).real
                    for name, coil_name in (("vdd1", "ld1"), ("vdd2", "ld2"))}

    # source and ESD pair as seen from the series switch
    z_esd = 1 / (1j * OMEGA * ESD_CAP)
    esd_division = z_esd / (SOURCE_OHM + z_esd)
    z_ahead = parallel(SOURCE_OHM, z_esd) + ron

    # stage 1 input loop
    z_lg = coil(netlist["lg"])
    z_ls = coil(netlist["ls"])
    z_ct = 1 / (1j * OMEGA * netlist["ct"])
    z_transistor = z_ct + z_ls * (1 + gm1 * z_ct)
    z_input = z_lg + parallel(z_transistor, rb1)
    z_outside = parallel(z_ahead + z_lg, rb1)
    loop = z_outside + z_transistor
    gate_share = rb1 / (rb1 + z_ahead + z_lg)

    # switch gain against half the source EMF, and its available gain
    switch_gain = 2 * esd_division * z_input / (z_ahead + z_input)
    switch_available = abs(esd_division) ** 2 * SOURCE_OHM / z_ahead.real

    # drain current per volt of available source voltage
    to_drain = 2 * esd_division * gate_share / loop * gm1 * z_ct

    # stage 1 noise, as drain currents per source
    drain_noise = {
        "Lg": thermal * z_lg.real * abs(gate_share / loop * gm1 * z_ct) ** 2,
        "Rb1": thermal / rb1 * abs(z_outside / loop * gm1 * z_ct) ** 2,
        "Ls": thermal * z_ls.real * abs(gm1 * z_ct / loop) ** 2,
        "M1": thermal * GAMMA * gm1 * abs(1 - gm1 * z_ct * z_ls / loop) ** 2,
        "Ld1": thermal / tank_resistance(netlist["ld1"]),
        "vdd1 return": thermal / return_shunt["vdd1"],
    }
    stage1_added = sum(drain_noise.values()) / (abs(to_drain) ** 2 * source_noise)

    # stage 1 gain to M3's gate, tank at full Q
    tank1 = parallel(tank_resistance(netlist["ld1"]), return_shunt["vdd1"])
    stage1_gain = abs(to_drain / switch_gain) * tank1 * netlist["divider"]

    # stage 1 intercept, series feedback through Ls at the tone
    feedback = gm1 * z_ls * z_ct / (z_outside + z_ct + z_ls)
    emf = device["viip3_m1"] * abs(1 + feedback) ** 1.5 * abs((z_outside + z_ct + z_ls) / z_ct) / abs(gate_share)
    stage1_iip3 = mw_to_dbm(1e3 * abs(emf / esd_division) ** 2 / (8 * SOURCE_OHM))

    # stage 2, Cgs of M3 left out of the degeneration
    z_ls2 = coil(netlist["ls2"])
    gm_stage2 = gm2 / (1 + gm2 * z_ls2)
    load = parallel(tank_resistance(netlist["ld2"]), return_shunt["vdd2"], rmixer)
    stage2_gain = abs(gm_stage2) * load

    # divider tap impedance at M3's gate, tank tuned by the divider
    ratio = netlist["divider"]
    series_cap = 1 / (OMEGA ** 2 * netlist["ld1"])
    coupling = series_cap / (1 - ratio)
    shunt = series_cap / ratio
    z_tap = parallel(coil(netlist["ld1"]) + 1 / (1j * OMEGA * coupling), 1 / (1j * OMEGA * shunt), rb2)

    gate_noise = {
        "M3": thermal * GAMMA / gm2,
        "Ls2": thermal * z_ls2.real,
        "Rb2": thermal / rb2 * abs(z_tap) ** 2,
        "Ld2": thermal / tank_resistance(netlist["ld2"]) / abs(gm_stage2) ** 2,
        "mixer bias": thermal / rmixer / abs(gm_stage2) ** 2,
        "vdd2 return": thermal / return_shunt["vdd2"] / abs(gm_stage2) ** 2,
    }
    stage2_added = sum(gate_noise.values()) / source_noise

    viip3_m3 = device["viip3_m3"] * abs(1 + gm2 * z_ls2) ** 1.5
    stage2_iip3 = mw_to_dbm(1e3 * viip3_m3 ** 2 / (2 * SOURCE_OHM))

    # stage 1 figures are computed at the antenna, so move them to its own input
    switch_db = 20 * math.log10(abs(switch_gain))
    return [
        {"name": STAGES[0], "gain_db": switch_db, "available_gain": switch_available,
         "added": resistor_noise_factor(ron, temperature) / abs(esd_division) ** 2,
         "iip3_dbm": SWITCH_IIP3_DBM},
        {"name": STAGES[1], "gain_db": 20 * math.log10(stage1_gain),
         "added": stage1_added * abs(switch_gain) ** 2,
         "iip3_dbm": stage1_iip3 + switch_db},
        {"name": STAGES[2], "gain_db": 20 * math.log10(stage2_gain),
         "added": stage2_added, "iip3_dbm": stage2_iip3},
    ]


# ---------------------------------------------------------------- parts of the split
def parts(blocks, low_gain=None):
    """Figures of each part of the split from the three blocks, at the antenna.

    blocks are the switch, stage 1 and stage 2 with their voltage gain,
    added noise factor and IIP3 referred to the antenna, and the switch's
    available gain. low_gain holds the low-gain devices' off-state loss_db
    and added factor, None while they are not built.
    """
    switch, stage1, stage2 = blocks
    loss = 0.0 if low_gain is None else low_gain["loss_db"]
    found = {
        "switch and ESD": {"available_db": 10 * math.log10(switch["available_gain"]),
                           "added": switch["added"], "iip3_dbm": switch["iip3_dbm"]},
        "low-gain devices, off": low_gain,
        "antenna to M3's gate": {"gain_db": switch["gain_db"] + stage1["gain_db"],
                                 "added": stage1["added"], "iip3_dbm": stage1["iip3_dbm"]},
        "M3's gate to the mixer": {"gain_db": stage2["gain_db"], "added": stage2["added"],
                                   "iip3_dbm": stage2["iip3_dbm"]},
    }
    extra = 0.0 if low_gain is None else low_gain["added"]
    found["cascade"] = {"gain_db": sum(block["gain_db"] for block in blocks) - loss,
                        "added": sum(block["added"] for block in blocks) + extra,
                        "iip3_dbm": mw_to_dbm(1 / sum(1 / dbm_to_mw(block["iip3_dbm"]) for block in blocks))}
    return found


def referred(blocks):
    """Blocks with figures at their own inputs, as estimate() gives them, moved to the antenna."""
    moved = cascade(blocks)["stages"]
    return [{**stage, "available_gain": block.get("available_gain")} for stage, block in zip(moved, blocks)]


def margins(figures, share):
    """Margin of one part's figures to its share, positive when met, for each share it has."""
    found = {}
    if "available_db" in share:
        found["available_db"] = figures["available_db"] - share["available_db"]
    if "loss_db" in share:
        found["loss_db"] = share["loss_db"] - figures["loss_db"]
    if "gain_db" in share:
        low, high = share["gain_db"]
        found["gain_db"] = figures["gain_db"] - low
        if high is not None:
            found["gain_db"] = min(found["gain_db"], high - figures["gain_db"])
    found["added"] = share["added"] - figures["added"]
    if share["iip3_dbm"] is not None:
        found["iip3_dbm"] = figures["iip3_dbm"] - share["iip3_dbm"]
    return found


def misses(blocks, low_gain=None, split=SPLIT):
    """Count and list of the figures outside the split; a part not built is listed apart."""
    count, found, unbuilt = 0, [], []
    for name, figures in parts(blocks, low_gain).items():
        if figures is None:
            unbuilt.append(name)
            continue
        for key, margin in margins(figures, split[name]).items():
            if margin < 0:
                count += 1
                found.append(f"{name} {key} {margin:+.3f}")
    return count, found, unbuilt


def split_edges(split=SPLIT):
    """The cascade that the split's edges give: lower gain edges, every noise share, every intercept."""
    gain = (split["antenna to M3's gate"]["gain_db"][0] + split["M3's gate to the mixer"]["gain_db"][0]
            - split["low-gain devices, off"]["loss_db"])
    added = sum(split[name]["added"] for name in PARTS)
    inverse_mw = sum(1 / dbm_to_mw(split[name]["iip3_dbm"]) for name in PARTS
                     if split[name]["iip3_dbm"] is not None)
    return {"gain_db": gain, "added": added, "nf_db": 10 * math.log10(1 + added),
            "iip3_dbm": mw_to_dbm(1 / inverse_mw)}


def first_split_edges():
    """The same for the first split, whose stages are the three blocks."""
    stages = [FIRST_SPLIT[name] for name in STAGES]
    inverse_mw = sum(1 / dbm_to_mw(stage["iip3_dbm"]) for stage in stages)
    added = sum(stage["added"] for stage in stages)
    return {"gain_db": sum(stage["gain_db"][0] for stage in stages), "added": added,
            "nf_db": 10 * math.log10(1 + added), "iip3_dbm": mw_to_dbm(1 / inverse_mw)}


# ---------------------------------------------------------------- reports
def share_text(share):
    if "available_db" in share:
        return f"Ga >= {share['available_db']:g}"
    if "loss_db" in share:
        return f"loss <= {share['loss_db']:g}"
    low, high = share["gain_db"]
    return f"{low:g} to {high:g}" if high is not None else f">= {low:g}"


def corner_report(corner):
    blocks = estimate(corner)
    result = cascade(blocks)
    rows = specification()
    spec = {"gain_db": result["gain_db"] - rows["gain_db"], "nf_db": rows["nf_db"] - result["nf_db"],
            "iip3_dbm": result["iip3_dbm"] - rows["iip3_dbm"]}
    lines = [
        f"{corner} ({spice.corners()[corner]['temp']:g} C), first-order estimate from the netlists",
        f"  {'part':24s} {'gain dB':>8s} {'margin':>7s} {'added F':>8s} {'margin':>7s}"
        f" {'IIP3 dBm':>9s} {'margin':>7s}",
    ]
    for name, figures in parts(referred(blocks)).items():
        if figures is None:
            lines.append(f"  {name:24s} not built")
            continue
        margin = margins(figures, SPLIT[name])
        gain_key = next(key for key in ("available_db", "loss_db", "gain_db") if key in margin)
        iip3 = (f" {figures['iip3_dbm']:9.2f} {margin['iip3_dbm']:+7.2f}" if "iip3_dbm" in margin
                else f" {'':9s} {'':7s}")
        lines.append(f"  {name:24s} {figures[gain_key]:8.2f} {margin[gain_key]:+7.2f}"
                     f" {figures['added']:8.3f} {margin['added']:+7.3f}{iip3}")
    lines.append(f"  {'specification':24s} {result['gain_db']:8.2f} {spec['gain_db']:+7.2f}"
                 f" {'NF ' + format(result['nf_db'], '.2f'):>8s} {spec['nf_db']:+7.2f}"
                 f" {result['iip3_dbm']:9.2f} {spec['iip3_dbm']:+7.2f}")
    return "\n".join(lines), result, spec


def allocation_report():
    lines = [
        "Third split (gain and noise expected to bind at ss_hot, IIP3 at ff_cold, every share at every corner)",
        f"  {'part':24s} {'gain dB':>14s} {'added F':>8s} {'IIP3 dBm':>9s}",
    ]
    for name, share in SPLIT.items():
        iip3 = "-" if share["iip3_dbm"] is None else format(share["iip3_dbm"], ".1f")
        lines.append(f"  {name:24s} {share_text(share):>14s} {share['added']:8.2f} {iip3:>9s}")
    edges = split_edges()
    lines.append(f"  {'edges together':24s} {edges['gain_db']:14.2f} {edges['added']:8.2f}"
                 f" {edges['iip3_dbm']:9.2f}")
    rows = specification()
    lines.append(f"  {'specification':24s} {'>= ' + format(rows['gain_db'], 'g'):>14s}"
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
