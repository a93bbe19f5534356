# ---------------------------------------------------------------- mulvira/sizing.py
# Stage sizes from the gm/ID tables and the budget split
import argparse
import math
import os
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from concurrent.futures import ThreadPoolExecutor

from mulvira import budget, frontend, model, noiseparams, spice, tables, values

# ---------------------------------------------------------------- inputs
FREQUENCY      = 2.44e9      # Hz
STAGE1_AMPS    = 3.8e-3
STAGE2_AMPS    = 2.8e-3
LENGTH_UM      = 0.13        # M1, M2 and M3
SOURCE_OHMS    = 50.0
SOURCE_KELVIN  = 290.0
COIL_Q         = 10.0        # every coil a series L and R, R = omega L / Q
SWITCH_OHMS    = 4.0         # Mser on resistance, first estimate
REFERENCE_AMPS = {"M1": 220e-6, "M3": 220e-6}   # eleven 20 uA pre-mirror copies each
KNEE_VOLTS     = 0.33        # vdd less M3r's drain, 20 uA in Rk at tt
CORRELATION    = 0.395j      # gate-drain noise correlation c, see network()
M3_GM_ID       = 10.0        # stage 2 runs below M1's gm/ID to keep its intercept
FINGER_UM      = 5.0
FINGER_COUNTS  = range(20, 1001, 4)
CEX_MAX        = 1e-12
CEX_STEPS      = 41
LS_MAX         = 3e-9        # below the peak of Re(Zin) against Ls
ITERATIONS     = 60

BOLTZMANN = tables.BOLTZMANN
OMEGA     = 2 * math.pi * FREQUENCY


class SizingError(RuntimeError):
    pass


# ---------------------------------------------------------------- table access
def current_density(corner, vds, vgs):
    sweep = tables.curve(corner, LENGTH_UM, vds)
    if not sweep["vgs"][0] <= vgs <= sweep["vgs"][-1]:
        raise tables.TableError(f"Vgs = {vgs:.3f} V lies outside the gate sweep")
    return float(np.exp(np.interp(vgs, sweep["vgs"], np.log(sweep["id_per_w"]))))


def gate_voltage(corner, vds, density):
    sweep = tables.curve(corner, LENGTH_UM, vds)
    if not sweep["id_per_w"][0] <= density <= sweep["id_per_w"][-1]:
        raise tables.TableError(f"ID/W = {density * 1e6:.2f} uA/um lies outside the gate sweep")
    return float(np.interp(np.log(density), np.log(sweep["id_per_w"]), sweep["vgs"]))


def gm_id_at(corner, vds, density):
    sweep = tables.curve(corner, LENGTH_UM, vds)
    return float(np.interp(np.log(density), np.log(sweep["id_per_w"]), sweep["gm_id"]))


def diode_gate(corner, density):
    """Vgs of a diode-connected device (Vds = Vgs) at a current density."""
    vgs = 0.6
    for _ in range(ITERATIONS):
        previous, vgs = vgs, gate_voltage(corner, vgs, density)
        if abs(vgs - previous) < 1e-6:
            return vgs
    raise SizingError(f"diode Vgs at {density * 1e6:.2f} uA/um did not settle")


# ---------------------------------------------------------------- input device
def input_device(corner, width_um, amps=STAGE1_AMPS):
    """M1 at a width and current, from the tables of one corner.

    M2 has M1's width and current and its gate at vdd, so its Vds equals its
    own Vgs and M1 sits at Vds1 = vdd - Vgs2.
    """
    settings = spice.corners()[corner]
    density = amps / width_um
    cascode_vgs = diode_gate(corner, density)
    vds = settings["vdd"] - cascode_vgs
    gm_id = gm_id_at(corner, vds, density)
    point = tables.lookup(corner, LENGTH_UM, vds, gm_id)

    gm = gm_id * amps
    # alpha = gm / gd0, with gd0 taken as 2 ID / Vdsat (square law at the
    # saturation edge), so alpha tends to 1 at low overdrive as it should
    alpha = min(1.0, gm_id * point["vdsat"] / 2)
    return {
        "corner": corner, "kelvin": settings["temp"] + 273.15, "width_um": width_um,
        "density": density, "vds": vds, "vgs": point["vgs"], "cascode_vgs": cascode_vgs,
        "gm_id": gm_id, "gm": gm, "gds": gm / point["gm_gds"], "cascode_gm": gm,
        "cgs": point["cgs_per_w"] * width_um * 1e-15, "cgd": point["cgd_per_w"] * width_um * 1e-15,
        "gamma_gm": point["gamma"], "alpha": alpha, "ft_ghz": point["ft_ghz"],
    }


# ---------------------------------------------------------------- stage network
def network(device, cex, ls, source_side):
    """Nodal admittance of gate G, source S and drain D of M1, and the noise injections.

    source_side is the series impedance from the driving point to G: None for
    an open input, or a complex impedance.
    M2 is its source conductance gm2 to AC ground and adds no noise here.
    """
    w = OMEGA
    ct = device["cgs"] + cex
    cgd = device["cgd"]
    gm, gds, gm2 = device["gm"], device["gds"], device["cascode_gm"]
    degeneration = complex(w * ls / COIL_Q, w * ls)
    into_gate = 0 if source_side is None else 1 / source_side

    # KCL, currents leaving each node
    matrix = np.array([
        [into_gate + 1j * w * (ct + cgd), -1j * w * ct, -1j * w * cgd],
        [-1j * w * ct - gm, 1j * w * ct + 1 / degeneration + gds + gm, -gds],
        [-1j * w * cgd + gm, -gds - gm, 1j * w * cgd + gm2 + gds],
    ])

    # Noise sources after the classic long-channel treatment of the channel
    # noise and its induced gate noise. The tables give the drain noise as
    # gamma_gm against gm, so the usual gamma (against gd0) is alpha gamma_gm.
    # Only the intrinsic Cgs induces gate noise. In saturation Cgd is almost all
    # overlap and the kit's overlap is the same on both sides, so Cgs - Cgd
    # stands in for the intrinsic part.
    kT = BOLTZMANN * device["kelvin"]
    alpha = device["alpha"]
    gamma = alpha * device["gamma_gm"]                                  # against gd0
    delta = 2 * gamma                                                   # induced gate noise
    gd0 = gm / alpha
    drain_psd = 4 * kT * gamma * gd0                                    # Sid = 4kT gamma gd0
    intrinsic = device["cgs"] - device["cgd"]                           # Cgs less its overlap
    gate_psd = 4 * kT * delta * (w * intrinsic) ** 2 / (5 * gd0)        # Sig = 4kT delta w^2 Cgs^2 / 5gd0
    c = CORRELATION

    # Both noise currents are taken into their terminals (D to S and G to S
    # inside M1). With c = +0.395j in this convention the noise factor of a
    # bare 200 um device against 50 + jX ohm (X from 100 to 300 ohm, 2.5 mA)
    # follows a .noise run of the kit's device within 0.01, and the opposite
    # sign is off by up to 0.03.
    drain_current = np.array([0, 1, -1])
    gate_current = np.array([-1, 1, 0])
    sources = {
        "channel": math.sqrt(drain_psd) * drain_current + math.sqrt(gate_psd) * c * gate_current,
        "gate": math.sqrt(gate_psd) * math.sqrt(1 - abs(c) ** 2) * gate_current,
        "Ls loss": math.sqrt(4 * kT * w * ls / COIL_Q) / degeneration * np.array([0, 1, 0]),
    }
    return matrix, sources


def output_current(matrix, injection):
    nodes = np.linalg.solve(matrix, injection)
    return nodes[2]     # times gm2, which cancels in every ratio used


def input_impedance(device, cex, ls):
    """Zin at the gate, with Cgd, gds and the loss of Ls."""
    matrix, _ = network(device, cex, ls, None)
    return np.linalg.solve(matrix, np.array([1, 0, 0]))[0]


def noise_parameters(device, cex, ls, lg, chain):
    """Noise parameters referred to the driving point.

    chain is the series resistance between the driving point and Lg (switch),
    or None to refer to the gate with no switch and no Lg. Each independent
    source k gives vn_k (input shorted) and in_k (input open); then
      Svv = sum |vn_k|^2,  Sii = sum |in_k|^2,  Svi = sum vn_k in_k*
      Xopt = -Im(Svi) / Sii
      Ropt = sqrt(Svv / Sii - Xopt^2)
      Fmin = 1 + (Re(Svi) + Ropt Sii) / (2 k T0)
      F(Zs) = 1 + (Svv + 2 Re(Zs Svi*) + |Zs|^2 Sii) / (4 k T0 Re(Zs))
    """
    kT = BOLTZMANN * device["kelvin"]
    # a micro-ohm stands in for the shorted input at the gate
    series = 1e-6
    series_noise = {}
    if chain is not None:
        coil_loss = OMEGA * lg / COIL_Q
        series = complex(chain + coil_loss, OMEGA * lg)
        series_noise = {"switch": 4 * kT * chain, "Lg loss": 4 * kT * coil_loss}

    shorted, sources = network(device, cex, ls, series)
    opened, _ = network(device, cex, ls, None)
    voltage_gain = output_current(shorted, np.array([1 / series, 0, 0]))
    current_gain = output_current(opened, np.array([1, 0, 0]))

    svv = sum(series_noise.values())
    sii = 0.0
    svi = 0j
    for injection in sources.values():
        vn = output_current(shorted, injection) / voltage_gain
        current = output_current(opened, injection) / current_gain
        svv += abs(vn) ** 2
        sii += abs(current) ** 2
        svi += vn * np.conj(current)

    kT0 = BOLTZMANN * SOURCE_KELVIN
    xopt = -svi.imag / sii
    ropt = math.sqrt(max(svv / sii - xopt ** 2, 0.0))
    fmin = 1 + (svi.real + ropt * sii) / (2 * kT0)

    def factor(impedance):
        return 1 + (svv + 2 * (impedance * np.conj(svi)).real + abs(impedance) ** 2 * sii) / (4 * kT0 * impedance.real)

    return {"ropt": ropt, "xopt": xopt, "fmin": fmin, "factor": factor}


# ---------------------------------------------------------------- SNIM solution
def first_estimate(device, cex, match_ohms):
    """Ls and Lg from the single-ended form of the reference paper's Zin.

      Zin = jw(Lg + Ls) + 1/(jw Ct) + gm Ls / Ct,   Ct = Cgs + Cex
      Re:  gm Ls / Ct = match_ohms
      Im:  w (Lg + Ls) = 1 / (w Ct)
    """
    ct = device["cgs"] + cex
    ls = match_ohms * ct / device["gm"]
    return ls, 1 / (OMEGA ** 2 * ct) - ls


def matched_coils(device, cex):
    """Ls and Lg that match the antenna to 50 ohm through the switch and Lg.

    The network adds Cgd, gds and the coil losses to the first estimate, so
    Re(Zin) = 50 - Rsw - w Lg / Q at the gate and Lg cancels Im(Zin).
    """
    ls, lg = first_estimate(device, cex, SOURCE_OHMS - SWITCH_OHMS)
    for _ in range(ITERATIONS):
        target = SOURCE_OHMS - SWITCH_OHMS - OMEGA * lg / COIL_Q
        if target <= 0:
            raise SizingError(f"Lg = {lg * 1e9:.1f} nH loses more than the source resistance")
        resistance = lambda value: input_impedance(device, cex, value).real - target
        if resistance(1e-13) >= 0 or resistance(LS_MAX) <= 0:
            raise SizingError(f"no Ls up to {LS_MAX * 1e9:g} nH gives {target:.1f} ohm at the gate")
        ls = brentq(resistance, 1e-13, LS_MAX, xtol=1e-16)
        previous, lg = lg, -input_impedance(device, cex, ls).imag / OMEGA
        if lg <= 0:
            raise SizingError("the gate reactance is inductive before Lg")
        if abs(lg - previous) < 1e-15:
            return ls, lg
    raise SizingError("Ls and Lg did not settle")


def stage(device):
    """Cex, Ls and Lg for simultaneous noise and input match at one width.

    Cex sets Ropt at the gate to the real part that the gate must present for
    the match, 50 ohm less the switch and the loss of Lg, so Ropt = Re(Zin).
    """
    def excess(cex):
        ls, lg = matched_coils(device, cex)
        target = SOURCE_OHMS - SWITCH_OHMS - OMEGA * lg / COIL_Q
        return noise_parameters(device, cex, ls, lg, None)["ropt"] - target

    # a narrow device cannot be matched at all with little Cex, so the
    # bracket starts at the first Cex on a grid that gives a solution
    solvable = []
    for cex in np.linspace(0.0, CEX_MAX, CEX_STEPS):
        try:
            solvable.append((cex, excess(cex)))
        except SizingError:
            continue
    if not solvable:
        raise SizingError(f"no Cex up to {CEX_MAX * 1e12:g} pF matches W1 = {device['width_um']:g} um")
    if solvable[0][1] <= 0:
        cex = solvable[0][0]
    else:
        crossing = next(((low, high) for (low, first), (high, second)
                         in zip(solvable, solvable[1:]) if first > 0 >= second), None)
        if crossing is None:
            raise SizingError(f"Cex above {CEX_MAX * 1e12:g} pF at W1 = {device['width_um']:g} um")
        cex = brentq(excess, *crossing, xtol=1e-17)

    ls, lg = matched_coils(device, cex)
    antenna = noise_parameters(device, cex, ls, lg, SWITCH_OHMS)
    gate = noise_parameters(device, cex, ls, lg, None)
    zin = input_impedance(device, cex, ls)
    return {
        **device, "cex": cex, "ct": device["cgs"] + cex, "ls": ls, "lg": lg, "zin": zin,
        "zin_antenna": zin + complex(SWITCH_OHMS + OMEGA * lg / COIL_Q, OMEGA * lg),
        "ropt": gate["ropt"], "xopt": gate["xopt"], "fmin": gate["fmin"],
        "antenna_ropt": antenna["ropt"], "antenna_xopt": antenna["xopt"],
        "factor": antenna["factor"](complex(SOURCE_OHMS, 0)),
    }


def sweep(corner):
    found = []
    for fingers in FINGER_COUNTS:
        try:
            found.append(stage(input_device(corner, fingers * FINGER_UM)))
        except (SizingError, tables.TableError):
            continue
    if not found:
        raise SizingError(f"no width from {FINGER_COUNTS[0] * FINGER_UM:g} um solves the input at {corner}")
    return found


# ---------------------------------------------------------------- mirrors
def reference_vds(corner, name, density):
    """Drain voltage of a mirror's reference device at a reference density.

    M1r sits under M2r, whose gate is at vdd like M2's, so it takes M1's
    own Vds. The stage-2 loop holds M3r's drain at vdd less the knee.
    """
    vdd = spice.corners()[corner]["vdd"]
    if name == "M1":
        return vdd - diode_gate(corner, density)
    return vdd - KNEE_VOLTS


def mirror_widths(chosen):
    """Output and reference widths of the M1 and M3 mirrors.

    Each reference carries its pre-mirror current at the Vgs its output
    needs, with its drain where reference_vds() puts it.
    """
    corner = chosen["corner"]
    vdd = spice.corners()[corner]["vdd"]
    m3 = tables.lookup(corner, LENGTH_UM, vdd, M3_GM_ID)
    widths = {}
    for name, width, vgs, density in (("M1", chosen["width_um"], chosen["vgs"], chosen["density"]),
                                      ("M3", STAGE2_AMPS / m3["id_per_w"], m3["vgs"], m3["id_per_w"])):
        drain = reference_vds(corner, name, density)
        widths[name] = (width, REFERENCE_AMPS[name] / current_density(corner, drain, vgs))
    return widths


def mirror(corner, name, output_width, reference_width):
    """Output current and ID(vds_out) / ID(vds_ref) of one mirror at a corner."""
    vdd = spice.corners()[corner]["vdd"]
    reference_density = REFERENCE_AMPS[name] / reference_width
    drain = reference_vds(corner, name, reference_density)
    vgs = gate_voltage(corner, drain, reference_density)
    density = reference_density
    for _ in range(ITERATIONS):
        # M1's drain sits below vdd by M2's Vgs, M3's drain at vdd
        vds = vdd - diode_gate(corner, density) if name == "M1" else vdd
        previous, density = density, current_density(corner, vds, vgs)
        if abs(density - previous) < 1e-7 * density:
            return {"vgs": vgs, "reference_vds": drain, "vds": vds, "current": density * output_width,
                    "correction": density / reference_density}
    raise SizingError(f"the {name} mirror did not settle at {corner}")


# ---------------------------------------------------------------- report
def report(corner, width_um=None):
    settings = spice.corners()[corner]
    tables.cached(corner)
    results = sweep(corner)
    lowest = min(results, key=lambda result: result["factor"])
    chosen = stage(input_device(corner, width_um)) if width_um else lowest

    print(f"Input stage at {corner} ({settings['vdd']:g} V, {settings['temp']:g} C), "
          f"{STAGE1_AMPS * 1e3:g} mA, L = {LENGTH_UM:g} um, coil Q {COIL_Q:g}, switch {SWITCH_OHMS:g} ohm")
    print(f"{'W1 um':>7} {'gm/ID':>6} {'gm mS':>6} {'Cgs fF':>7} {'Cex fF':>7} {'Ct fF':>7} "
          f"{'Ls nH':>6} {'Lg nH':>6} {'NFmin dB':>9} {'NF dB':>6}")
    shown = results[::10] + ([chosen] if chosen not in results[::10] else [])
    for result in sorted(shown, key=lambda result: result["width_um"]):
        mark = "  <- lowest NF" if result is lowest else ("  <- chosen" if result is chosen else "")
        print(f"{result['width_um']:>7g} {result['gm_id']:>6.2f} {result['gm'] * 1e3:>6.1f} "
              f"{result['cgs'] * 1e15:>7.1f} {result['cex'] * 1e15:>7.1f} {result['ct'] * 1e15:>7.1f} "
              f"{result['ls'] * 1e9:>6.3f} {result['lg'] * 1e9:>6.2f} "
              f"{10 * math.log10(result['fmin']):>9.3f} {10 * math.log10(result['factor']):>6.3f}{mark}")

    near = [result["width_um"] for result in results
            if 10 * math.log10(result["factor"] / lowest["factor"]) <= 0.1]
    print(f"NF within 0.1 dB of the lowest from W1 = {min(near):g} to {max(near):g} um; "
          f"Cex = 0 where Ropt is already below the match resistance")
    matched = [result for result in results if result["cex"] > 0]
    if matched:
        best = min(matched, key=lambda result: result["factor"])
        print(f"Lowest NF with Cex > 0 (Ropt = Re(Zin)): W1 = {best['width_um']:g} um, "
              f"Cex = {best['cex'] * 1e15:.1f} fF, NF = {10 * math.log10(best['factor']):.3f} dB")

    zin, antenna = chosen["zin"], chosen["zin_antenna"]
    rows = [
        ("W1", f"{chosen['width_um']:g}", f"um ({chosen['width_um'] / FINGER_UM:g} fingers of {FINGER_UM:g} um)"),
        ("ID/W", f"{chosen['density'] * 1e6:.2f}", "uA/um"),
        ("gm/ID", f"{chosen['gm_id']:.2f}", "1/V"),
        ("gm", f"{chosen['gm'] * 1e3:.2f}", "mS"),
        ("Vgs1", f"{chosen['vgs']:.3f}", "V"),
        ("Vds1", f"{chosen['vds']:.3f}", "V (vdd less Vgs2)"),
        ("Vgs2", f"{chosen['cascode_vgs']:.3f}", "V"),
        ("fT", f"{chosen['ft_ghz']:.1f}", "GHz"),
        ("gamma", f"{chosen['gamma_gm']:.3f}", "(drain noise over 4kT gm)"),
        ("alpha", f"{chosen['alpha']:.3f}", "(gm/gd0, estimated)"),
        ("Cgs", f"{chosen['cgs'] * 1e15:.1f}", "fF"),
        ("Cgd", f"{chosen['cgd'] * 1e15:.1f}", "fF"),
        ("Cex", f"{chosen['cex'] * 1e15:.1f}", "fF"),
        ("Ct", f"{chosen['ct'] * 1e15:.1f}", "fF (Cgs + Cex)"),
        ("Ls", f"{chosen['ls'] * 1e9:.3f}", f"nH ({OMEGA * chosen['ls'] / COIL_Q:.2f} ohm loss)"),
        ("Lg", f"{chosen['lg'] * 1e9:.2f}", f"nH ({OMEGA * chosen['lg'] / COIL_Q:.2f} ohm loss)"),
        ("gm Ls / Ct", f"{chosen['gm'] * chosen['ls'] / chosen['ct']:.1f}", "ohm"),
        ("Zin at gate", f"{zin.real:.1f} {zin.imag:+.1f}j", "ohm"),
        ("Zin at antenna", f"{antenna.real:.1f} {antenna.imag:+.1f}j", "ohm"),
        ("Ropt at gate", f"{chosen['ropt']:.1f}", "ohm"),
        ("Xopt at gate", f"{chosen['xopt']:.1f}", "ohm"),
        ("Zopt at antenna", f"{chosen['antenna_ropt']:.1f} {chosen['antenna_xopt']:+.1f}j", "ohm"),
        ("NFmin at gate", f"{10 * math.log10(chosen['fmin']):.3f}", f"dB (F {chosen['fmin']:.3f})"),
        ("NF at antenna", f"{10 * math.log10(chosen['factor']):.3f}",
         f"dB (F {chosen['factor']:.3f}, switch and coil losses at {settings['temp']:g} C)"),
    ]
    print()
    for label, value, unit in rows:
        print(f"  {label:<16} {value:>14}  {unit}")

    widths = mirror_widths(chosen)
    print()
    print(f"Mirrors from {REFERENCE_AMPS['M1'] * 1e6:g} and {REFERENCE_AMPS['M3'] * 1e6:g} uA, widths at {corner}, "
          f"references at M1's Vds and at vdd less {KNEE_VOLTS:g} V")
    for name, (output_width, reference_width) in widths.items():
        print(f"  {name}: output {output_width:.1f} um, reference {reference_width:.3f} um, "
              f"ratio {output_width / reference_width:.1f}")
    print(f"  {'device':<6} {'corner':<8} {'vdd V':>6} {'Vgs V':>6} {'Vds ref V':>9} "
          f"{'Vds out V':>9} {'ID out mA':>9} {'ID(out)/ID(ref)':>15}")
    for name, (output_width, reference_width) in widths.items():
        for other, setting in spice.corners().items():
            point = mirror(other, name, output_width, reference_width)
            print(f"  {name:<6} {other:<8} {setting['vdd']:>6.2f} {point['vgs']:>6.3f} {point['reference_vds']:>9.3f} "
                  f"{point['vds']:>9.3f} {point['current'] * 1e3:>9.3f} {point['correction']:>15.3f}")


# ---------------------------------------------------------------- stage 2 and divider inputs
BLOCKS         = spice.ROOT / "blocks"
SIZES          = spice.ROOT / "build" / "sizing" / "sizes.toml"
CMIM_AREA      = 1.5e-15                                 # F/um^2, typical
CMIM_EDGE      = 0.04e-15                                # F/um of perimeter
CMIM_SCALE     = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}    # area term by cap corner
FIT_POINTS     = 9           # gate points of the gm fit for an intercept
LS2_LIMIT      = 10e-9       # far below Ls2's series resonance with Cgs3
DENSITY_STEP   = 1.005
DENSITY_STEPS  = 800

# Ld1 and Ld2 centres by cap_cmim corner, from the AC sweeps of loop_sizes()
# (the largest impedance at d1 and at rfout, 5 MHz steps). loop_sizes()
# fails where a sweep moves more than CENTRE_TOLERANCE_HZ from these.
TANK_CENTRE_HZ = {
    "Ld1": {"wcs": 2.320e9, "typ": 2.420e9, "bcs": 2.540e9},
    "Ld2": {"wcs": 2.295e9, "typ": 2.400e9, "bcs": 2.525e9},
}
CENTRE_TOLERANCE_HZ = 15e6

# The switch's allocation has no upper edge. A matched lossless switch passes
# the available voltage, so the gain ahead of M3 is 0 dB plus stage 1's edge.
SWITCH_CEILING_DB = 0.0


# ---------------------------------------------------------------- present netlist
def netlist_value(reader, *arguments):
    """A reader of mulvira.values on the netlists in BLOCKS, its errors as SizingError."""
    try:
        return reader(*arguments)
    except values.NetlistValueError as error:
        raise SizingError(str(error)) from None


def spice_number(text):
    return netlist_value(values.spice_number, text)


def instances(block):
    """Instance lines of blocks/BLOCK.spice as {name: {parameter: text}}."""
    return netlist_value(values.instances, block, BLOCKS)


def parameter(block, name, key):
    return netlist_value(values.parameter, block, name, key, BLOCKS)


def square_side(block, name):
    """Side in um of a square cap_cmim instance."""
    return netlist_value(values.square_side, block, name, BLOCKS)


def array(block, prefix):
    """Total width in um and finger count of the repeated instances PREFIX_1, PREFIX_2, ..."""
    width, fingers, length = netlist_value(values.array, block, prefix, BLOCKS)
    if not math.isclose(length, LENGTH_UM):
        raise SizingError(f"blocks/{block}.spice: {prefix} is not at L = {LENGTH_UM:g} um")
    return width, fingers


def present_design():
    """Netlist values that the split sizing starts from or is compared with."""
    w1_um, _ = array("lna1", "XM1")
    m3_width_um, m3_fingers = array("lna2", "XM3")
    return {
        "w1_um": w1_um, "cex_um": square_side("lna1", "XCex"), "cdc_um": square_side("lna1", "XCdc"),
        "lg": parameter("mulvira", "XLg", "l"), "ls": parameter("mulvira", "XLs", "l"),
        "ld1": parameter("mulvira", "XLd1", "l"), "ld2": parameter("mulvira", "XLd2", "l"),
        "ls2": parameter("mulvira", "XLs2", "l"),
        "cd_um": square_side("divider", "XCd"), "cc_um": square_side("divider", "XCc"),
        "cp_um": square_side("divider", "XCp"),
        "m3_width_um": m3_width_um, "m3_fingers": m3_fingers,
    }


# ---------------------------------------------------------------- passives
def cmim(side_um, scale=1.0):
    """cap_cmim square: area term at the cap corner's scale, perimeter term fixed."""
    return scale * CMIM_AREA * side_um ** 2 + CMIM_EDGE * 4 * side_um


def cmim_side(capacitance):
    """Side in um of the typical cap_cmim square of a capacitance, the inverse of cmim()."""
    if capacitance <= 0:
        raise SizingError(f"no cap_cmim square has {capacitance * 1e15:.1f} fF")
    edge = 4 * CMIM_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * CMIM_AREA * capacitance)) / (2 * CMIM_AREA)


def cap_scale(corner):
    cap = spice.corners()[corner]["cap"]
    if cap not in CMIM_SCALE:
        raise SizingError(f"no cap_cmim scale for cap corner {cap} at {corner}")
    return CMIM_SCALE[cap]


def tank_centre(corner, tank_name):
    cap = {**spice.crossings(), **spice.corners()}[corner]["cap"]
    if cap not in TANK_CENTRE_HZ[tank_name]:
        raise SizingError(f"no {tank_name} centre for cap corner {cap} at {corner}")
    return TANK_CENTRE_HZ[tank_name][cap]


def tank(inductance, centre_hz):
    """Coil across the capacitance that tunes it to centre_hz, at the band centre.

      C = 1 / (w0^2 L),   R = w L / Q
      Z = (R + jwL) / (1 - w^2 L C + jwRC)
    """
    capacitance = 1 / ((2 * math.pi * centre_hz) ** 2 * inductance)
    coil = complex(OMEGA * inductance / COIL_Q, OMEGA * inductance)
    return coil / (1 - OMEGA ** 2 * inductance * capacitance + 1j * OMEGA * coil.real * capacitance)


def corner_amps(corner, name, amps, width_um):
    """Drain current at a corner of a device mirrored to amps at tt.

      I(corner) = amps Imirror(corner) / Imirror(tt)

    with the mirror's reference at the device's own density (mirror()).
    """
    reference_um = width_um * REFERENCE_AMPS[name] / amps
    typical = mirror("tt", name, width_um, reference_um)["current"]
    return amps * mirror(corner, name, width_um, reference_um)["current"] / typical


# ---------------------------------------------------------------- stage 1 to M3's gate
def drain_transconductance(device, cex, ls, series):
    """Current into d1 per volt at a node that drives M1's gate through series.

    The cascode passes gm2 v(D) on to d1:
      Gm1 = gm2 v(D) / v(drive)
    """
    matrix, _ = network(device, cex, ls, series)
    nodes = np.linalg.solve(matrix, np.array([1 / series, 0, 0]))
    return device["cascode_gm"] * nodes[2]


def stage1_transfer(corner, design):
    """v(d1) / v(lna_in) of the present input stage at one corner.

    lna_in drives M1's gate through Lg (with its loss) and Cdc, and the Ld1
    tank's only loss is its coil:
      G1 = |Gm1 Z_d1|
    """
    scale = cap_scale(corner)
    device = input_device(corner, design["w1_um"],
                          corner_amps(corner, "M1", STAGE1_AMPS, design["w1_um"]))
    series = budget.coil(design["lg"]) + 1 / (1j * OMEGA * cmim(design["cdc_um"], scale))
    current = drain_transconductance(device, cmim(design["cex_um"], scale), design["ls"], series)
    return abs(current * tank(design["ld1"], tank_centre(corner, "Ld1")))


def divider_ratio(coupling, shunt, gate):
    """k = Cc / (Cc + Cp + Cg), with Cg the gate capacitance of M3."""
    return coupling / (coupling + shunt + gate)


def series_capacitance(coupling, shunt, gate):
    """Cs, the divider's capacitance seen from d1: Cc in series with Cp + Cg."""
    return coupling * (shunt + gate) / (coupling + shunt + gate)


def divider_caps(ratio, series, gate):
    """Cc and Cp that give ratio k and show Cs to the tank.

      Cs = Cc (Cp + Cg) / (Cc + Cp + Cg) = Cc (1 - k)
      Cc = Cs / (1 - k),   Cp = Cs / k - Cg
    """
    if not 0 < ratio < 1:
        raise SizingError(f"a divider ratio of {ratio:.4f} cannot be built")
    shunt = series / ratio - gate
    if shunt <= 0:
        raise SizingError(f"k = {ratio:.4f} needs Cp = {shunt * 1e15:.1f} fF, since M3's "
                          f"Cgs of {gate * 1e15:.1f} fF alone exceeds the divider's lower arm")
    return series / (1 - ratio), shunt


# ---------------------------------------------------------------- stage 2
def gate_coefficients(vgs, gm, at):
    """g1 and g3 of i = g1 v + g2 v^2 + g3 v^3 about Vgs = at, from gm(Vgs).

    A fourth-order fit of gm over the FIT_POINTS gate points nearest to the bias:
      g1 = gm(at),   g3 = gm''(at) / 6
    """
    vgs, gm = np.asarray(vgs, dtype=float), np.asarray(gm, dtype=float)
    nearest = np.sort(np.argsort(abs(vgs - at))[:FIT_POINTS])
    if len(nearest) < FIT_POINTS or not vgs[nearest[0]] < at < vgs[nearest[-1]]:
        raise SizingError(f"Vgs = {at:.3f} V has no {FIT_POINTS} gate points around it for the intercept fit")
    coefficients = np.polyfit(vgs[nearest] - at, gm[nearest], 4)
    return coefficients[-1], coefficients[-3] / 3


def bare_intercept(g1, g3):
    """V_IIP3 = sqrt(4/3 |g1 / g3|), the peak gate amplitude of each tone."""
    return math.inf if g3 == 0 else math.sqrt(4 / 3 * abs(g1 / g3))


def degenerated_intercept(bare, gm, cgs, source):
    """Gate intercept of a device with a source impedance Zs.

    The gate voltage is vgs F with F = 1 + Zs (gm + jwCgs), and the
    third-order current fed back through Zs leaves
    id3 = g3 vgs^3 (1 + jwCgs Zs) / F, so
      V_IIP3 = V_bare |F|^(3/2) / |1 + jwCgs Zs|^(1/2)
    which is V_bare (1 + gm Zs)^(3/2) without Cgs. The second-order
    current's share through Zs is left out.
    """
    feedback = 1 + source * (gm + 1j * OMEGA * cgs)
    return bare * abs(feedback) ** 1.5 / abs(1 + 1j * OMEGA * cgs * source) ** 0.5


def intercept_amplitude(dbm):
    """Peak node amplitude of an intercept stated at the 50 ohm level, P = V^2 / 2R."""
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def amplitude_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def stage2_device(corner, density):
    """M3 at a design density (STAGE2_AMPS at tt over its width), at one corner.

    The drain rests at vdd through Ld2 and the source at vss through Ls2.
    """
    width = STAGE2_AMPS / density
    amps = corner_amps(corner, "M3", STAGE2_AMPS, width)
    vds = spice.corners()[corner]["vdd"]
    sweep = tables.curve(corner, LENGTH_UM, vds)
    vgs = gate_voltage(corner, vds, amps / width)
    g1, g3 = gate_coefficients(sweep["vgs"], sweep["gm_id"] * sweep["id_per_w"], vgs)
    at = lambda name: float(np.interp(vgs, sweep["vgs"], sweep[name]))
    gm = at("gm_id") * amps
    return {"corner": corner, "density": density, "width_um": width, "amps": amps, "vgs": vgs,
            "gm_id": at("gm_id"), "gm": gm, "gds": gm / at("gm_gds"),
            "cgs": at("cgs_per_w") * width * 1e-15, "g3_sign": float(np.sign(g3)),
            "bare": bare_intercept(g1, g3)}


def stage2_figures(device, ls2, design):
    """Gate intercept and voltage gain of stage 2 at the device's corner.

      F  = 1 + Zs (gm + jwCgs),   Zs = Ls2 with its loss
      A2 = |gm / F| |Z_out|,      Z_out = Ld2 tank || 1/gds || mixer bias
    """
    corner = spice.corners()[device["corner"]]
    source = budget.coil(ls2)
    feedback = 1 + source * (device["gm"] + 1j * OMEGA * device["cgs"])
    mixer = budget.MIXER_BIAS * budget.RPPD_SHEET[corner["res"]] / budget.RPPD_SHEET["typ"]
    load = budget.parallel(tank(design["ld2"], tank_centre(device["corner"], "Ld2")), 1 / device["gds"], mixer)
    return {"intercept": degenerated_intercept(device["bare"], device["gm"], device["cgs"], source),
            "gain": abs(device["gm"] / feedback) * abs(load)}


def degeneration(device, target, design):
    """Least Ls2 that lifts M3's gate intercept to target, 0 if the bare device holds it."""
    excess = lambda ls2: stage2_figures(device, ls2, design)["intercept"] - target
    if excess(0.0) >= 0:
        return 0.0
    if excess(LS2_LIMIT) < 0:
        return None
    return brentq(excess, 0.0, LS2_LIMIT, xtol=1e-15)


def stage2_size(targets, design):
    """M3's density and Ls2 from stage 2's intercept target.

    At the intercept corner M3's gate must hold
      IIP3(gate) = IIP3(antenna) + switch ceiling + stage 1's upper edge.
    M3 starts at M1's gm/ID at the gain corner, since it may run lower but
    not higher, and Ls2 is the least coil that lifts its gate intercept to
    that level. Only where that Ls2 takes stage 2's gain at the gain corner
    under its floor does M3 step to higher densities. The steps end where g3
    changes sign at any corner, because an intercept read near that null
    rests on a cancellation that moves with the corner.
    """
    gain_corner, iip3_corner = targets["gain_corner"], targets["iip3_corner"]
    m1_amps = corner_amps(gain_corner, "M1", STAGE1_AMPS, design["w1_um"])
    ceiling = input_device(gain_corner, design["w1_um"], m1_amps)["gm_id"]

    # design densities of 1 to 150 uA/um lie inside every corner's tables
    above = lambda density: stage2_device(gain_corner, density)["gm_id"] - ceiling
    low, high = 1e-6, 150e-6
    if above(low) < 0 or above(high) > 0:
        raise SizingError(f"M1's gm/ID of {ceiling:.2f} lies outside M3's tables at {gain_corner}")
    start = brentq(above, low, high, xtol=1e-12)

    gate_dbm = targets["stage2_iip3_dbm"] + SWITCH_CEILING_DB + targets["stage1_gain_db"][1]
    target = intercept_amplitude(gate_dbm)
    floor = 10 ** (targets["stage2_gain_db"] / 20)
    for step in range(DENSITY_STEPS):
        density = start * DENSITY_STEP ** step
        try:
            devices = {corner: stage2_device(corner, density) for corner in spice.corners()}
        except tables.TableError:
            break
        if any(device["g3_sign"] <= 0 for device in devices.values()):
            break
        gain_device, iip3_device = devices[gain_corner], devices[iip3_corner]
        ls2 = degeneration(iip3_device, target, design)
        if ls2 is None:
            continue
        gain = stage2_figures(gain_device, ls2, design)["gain"]
        if gain >= floor:
            return {"density": density, "ls2": ls2, "gm_id_ceiling": ceiling, "gate_dbm": gate_dbm,
                    "devices": {gain_corner: gain_device, iip3_corner: iip3_device},
                    "intercept_dbm": amplitude_dbm(stage2_figures(iip3_device, ls2, design)["intercept"]),
                    "gain_db": 20 * math.log10(gain)}
    raise SizingError(f"no M3 density from gm/ID {ceiling:.2f} at {gain_corner} up to its g3 null "
                      f"holds {gate_dbm:+.1f} dBm at M3's gate at {iip3_corner} with Ls2 while stage 2 "
                      f"keeps {targets['stage2_gain_db']:g} dB at {gain_corner}")


# ---------------------------------------------------------------- split sizing
def split_targets(split):
    """The targets that stage 2 and the divider are sized from."""
    window = split["antenna to M3's gate"]["gain_db"]
    stage2 = split["M3's gate to the mixer"]
    if window[1] is None or window[0] >= window[1]:
        raise SizingError(f"the split gives the gain to M3's gate no window ({window[0]} to {window[1]} dB)")
    targets = {"gain_corner": budget.BINDING["gain_db"], "iip3_corner": budget.BINDING["iip3_dbm"],
               "stage1_gain_db": tuple(window), "stage2_iip3_dbm": stage2["iip3_dbm"],
               "stage2_gain_db": stage2["gain_db"][0]}
    for key in ("gain_corner", "iip3_corner"):
        if targets[key] not in spice.corners():
            raise SizingError(f"the split binds at {targets[key]}, which is not a locked corner")
    return targets


def write_sizes(sizes, path):
    targets, stage2 = sizes["targets"], sizes["stage2"]
    last = sizes["steps"][-1]
    low, high = targets["stage1_gain_db"]

    def by_corner(figures, digits):
        return "{ " + ", ".join(f"{corner} = {value:.{digits}f}" for corner, value in figures.items()) + " }"

    lines = [
        "# Generated by mulvira/sizing.py (make sizing) from the split in mulvira/budget.py, not edited by hand",
        "",
        "[targets]",
        f"gain_corner      = \"{targets['gain_corner']}\"",
        f"iip3_corner      = \"{targets['iip3_corner']}\"",
        f"gate_gain_db     = [{low:.2f}, {high:.2f}]",
        f"stage2_iip3_dbm  = {targets['stage2_iip3_dbm']:.2f}",
        f"stage2_gain_db   = {targets['stage2_gain_db']:.2f}",
        f"m3_gate_iip3_dbm = {stage2['gate_dbm']:.3f}",
        "",
        "[divider]",
        f"ratio            = {sizes['ratio']:.5f}",
        f"cc_um            = {sizes['cc_um']:.2f}",
        f"cp_um            = {sizes['cp_um']:.2f}",
        f"cd_um            = {sizes['cd_um']:.2f}",
        "",
        "[stage2]",
        f"ls2_nh           = {sizes['ls2'] * 1e9:.3f}",
        f"m3_density_ua_um = {stage2['density'] * 1e6:.3f}",
        f"m3_fingers       = {sizes['fingers']}",
        "",
        "[testbenches]",
        f"gate_gain_db     = {by_corner(last['gates'], 3)}",
        f"stage2_gain_db   = {by_corner(last['stage2'], 3)}",
        f"hand_gate_db     = {by_corner(sizes['hand'], 3)}",
        f"ld1_centre_ghz   = {by_corner({c: f['Ld1'] / 1e9 for c, f in sizes['centres'].items()}, 3)}",
        f"ld2_centre_ghz   = {by_corner({c: f['Ld2'] / 1e9 for c, f in sizes['centres'].items()}, 3)}",
        "",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".toml.partial")
    partial.write_text("\n".join(lines))
    os.replace(partial, path)
    return path


def split_report(path=None, split=None, work=None):
    path = Path(SIZES if path is None else path)

    # an old file would outlive a failed run and read as its result
    path.unlink(missing_ok=True)
    sizes = loop_sizes(split, LOOP_WORK if work is None else work)
    targets, design, stage2 = sizes["targets"], sizes["design"], sizes["stage2"]
    low, high = targets["stage1_gain_db"]
    print(f"Stage 2 and divider from the split, gain to M3's gate {low:g} to {high:g} dB at every corner")
    print(f"  stage 2: {targets['stage2_iip3_dbm']:g} dBm at the antenna is {stage2['gate_dbm']:+.2f} dBm at "
          f"M3's gate with {high:g} dB ahead; M3 at {stage2['density'] * 1e6:.2f} uA/um "
          f"({sizes['fingers']} fingers of {FINGER_UM:g} um), Ls2 {sizes['ls2'] * 1e9:.3f} nH")
    print(f"  {'step':>4} {'k':>8} " + " ".join(f"{corner:>15}" for corner in sizes["steps"][0]["gates"]))
    for index, step in enumerate(sizes["steps"]):
        print(f"  {index:>4} {step['ratio']:8.4f} " + " ".join(f"{value:15.3f}" for value in step["gates"].values()))
    print(f"  {'':>4} {'hand':>8} " + " ".join(f"{value:15.3f}" for value in sizes["hand"].values()))
    print(f"  divider: Cc {sizes['cc_um']:.2f} um (netlist {design['cc_um']:g}), Cp {sizes['cp_um']:.2f} um "
          f"(netlist {design['cp_um']:g}), Cd {sizes['cd_um']:g} um held")
    for corner, found in sizes["centres"].items():
        print(f"  tanks at {corner}: Ld1 {found['Ld1'] / 1e9:.3f} GHz, Ld2 {found['Ld2'] / 1e9:.3f} GHz")
    written = write_sizes(sizes, path)
    print(f"wrote {written.relative_to(spice.ROOT) if written.is_relative_to(spice.ROOT) else written}")
    return sizes


# ---------------------------------------------------------------- split sizing in the loop
# The hand transfer of stage 1 was 3.9 dB off its block testbench, because it
# took the tank centres from a comment, so the divider ratio is set from the
# block testbenches at each corner and the tank centres from AC sweeps.
LOOP_CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_cold_typcap")
LOOP_WORK      = spice.ROOT / "build" / "sizing" / "split"
LOOP_STEPS     = 5
LOOP_TOLERANCE = 0.05                 # dB, gate gain against the ratio's prediction
TANK_HZ        = (1.8e9, 3.2e9)
TANK_POINTS    = 281
TANKS          = {"Ld1": (1, "xblock.d1"), "Ld2": (2, "rfout")}   # block testbench and node

TANK_CONTROL = """Itank 0 {node} dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
alter @vsource[acmag] = 0
ac lin {points} {start:g} {stop:g}
wrdata tank.txt v({node})
let points = length(frequency)
echo "tank record tank.txt points $&points"
.endc
"""
TANK_LINE = re.compile(r"^\s*tank record (\S+) points (\S+)\s*$", re.M)


def loop_files(corner, changes, folder):
    """Corner header and cells of a trial netlist, as the model bench takes them from signoff."""
    folder.mkdir(parents=True, exist_ok=True)
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(spice.corner_header(corner))
    cells.write_text(frontend.cells(changes))
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": folder}


def loop_parts():
    return tuple(path for path in model.CHAIN_FILES if path not in ("blocks/coil.spice", "blocks/mulvira.spice"))


def block_gains(corner, changes, folder):
    """Band-centre gains of the blocks from their own testbenches at one corner.

    gate_db is half the antenna EMF to M3's gate (switch and stage 1 between
    their neighbours' impedances), stage2_db M3's gate into the mixer load.
    """
    files = loop_files(corner, changes, folder)
    benches = model.committed_benches()[:len(model.BLOCKS)]
    with ThreadPoolExecutor(len(benches)) as pool:
        runs = [pool.submit(model.simulate, f"ports{index}", f"sizing: {title}", body, files, loop_parts())
                for index, (title, body, _) in enumerate(benches)]
        done = [run.result() for run in runs]
    frequency, switch = model.two_port(*done[0])
    _, stage1 = model.two_port(*done[1])
    _, stage2 = model.one_port(*done[2])
    gains = model.linear_figures(frequency, switch, stage1, stage2)["centre"]["gains"]
    return {"gate_db": 20 * math.log10(abs(gains[0] * gains[1])), "stage2_db": 20 * math.log10(abs(gains[2]))}


def tank_centres(corner, changes, folder):
    """Frequency of the largest impedance at d1 and at rfout, each tank loaded as in its block testbench."""
    files = loop_files(corner, changes, folder)
    benches = model.committed_benches()
    found = {}
    for name, (index, node) in TANKS.items():
        title, body, _ = benches[index]
        control = TANK_CONTROL.format(node=node, points=TANK_POINTS, start=TANK_HZ[0], stop=TANK_HZ[1])
        run_folder, log = model.simulate(f"tank_{name}", f"sizing: {name} tank", model.with_control(body, control),
                                         files, loop_parts())
        records = TANK_LINE.findall(log)
        if len(records) != 1:
            raise SizingError(f"the {name} tank run at {corner} logged {len(records)} records, not one")
        record, points = records[0]
        columns = model.complex_record(run_folder / record, model.logged_points(points, record))
        magnitude = np.abs(columns[f"v({node})"])
        peak = int(np.argmax(magnitude))
        if peak in (0, len(magnitude) - 1):
            raise SizingError(f"the {name} tank at {corner} peaks at the sweep's end")
        found[name] = float(columns["frequency"][peak])
    return found


def divider_changes(ratio, series, gate):
    coupling, shunt = divider_caps(ratio, series, gate)
    return {("divider", "XCc", "w"): f"{cmim_side(coupling):.2f}u", ("divider", "XCc", "l"): f"{cmim_side(coupling):.2f}u",
            ("divider", "XCp", "w"): f"{cmim_side(shunt):.2f}u", ("divider", "XCp", "l"): f"{cmim_side(shunt):.2f}u"}


def loop_shift(gates, low_db, high_db):
    """Gain shift in dB that centres the gate gains of every corner in the window, in dB."""
    least, most = low_db - min(gates.values()), high_db - max(gates.values())
    if least > most:
        spread = max(gates.values()) - min(gates.values())
        raise SizingError(f"the gain to M3's gate spreads {spread:.2f} dB over the corners, "
                          f"more than its {low_db:g} to {high_db:g} dB window")
    return (least + most) / 2


def loop_sizes(split=None, work=LOOP_WORK, corners=LOOP_CORNERS):
    """Stage 2 by the hand equations, then the divider ratio from the block testbenches in the loop.

    Cd and the series capacitance Cs that the divider shows to d1 are held,
    so the Ld1 tank keeps its centring while k = Cc / (Cc + Cp + Cgs3)
    moves. Each step runs the block testbenches at every corner and scales k
    by the shift that centres the gate gains in the window; the loop ends
    when the gains move as the ratio predicts.
    """
    targets = split_targets(budget.SPLIT if split is None else split)
    low_db, high_db = targets["stage1_gain_db"]
    design = present_design()
    stage2 = stage2_size(targets, design)
    fingers = 2 * max(1, round(STAGE2_AMPS / stage2["density"] / (2 * FINGER_UM)))
    ls2 = stage2["ls2"]
    gate = stage2_device(targets["gain_corner"], STAGE2_AMPS / (fingers * FINGER_UM))["cgs"]
    present_gate = stage2_device(targets["gain_corner"], STAGE2_AMPS / design["m3_width_um"])["cgs"]
    series = series_capacitance(cmim(design["cc_um"]), cmim(design["cp_um"]), present_gate)
    ratio = divider_ratio(cmim(design["cc_um"]), cmim(design["cp_um"]), present_gate)
    fixed = {("lna2", "XM3", "count"): fingers // 2, ("mulvira", "XLs2", "l"): f"{ls2 * 1e9:.3f}n"}

    steps = []
    predicted = None
    for step in range(LOOP_STEPS):
        changes = {**fixed, **divider_changes(ratio, series, gate)}
        with ThreadPoolExecutor(2) as pool:
            runs = {corner: pool.submit(block_gains, corner, changes, work / f"step{step}" / corner)
                    for corner in corners}
            gains = {corner: run.result() for corner, run in runs.items()}
        gates = {corner: value["gate_db"] for corner, value in gains.items()}
        error = None if predicted is None else max(abs(gates[corner] - predicted[corner]) for corner in corners)
        steps.append({"ratio": ratio, "gates": gates, "stage2": {c: v["stage2_db"] for c, v in gains.items()},
                      "error": error})
        shift = loop_shift(gates, low_db, high_db)
        if error is not None and error < LOOP_TOLERANCE and abs(shift) < LOOP_TOLERANCE:
            break
        predicted = {corner: value + shift for corner, value in gates.items()}
        ratio *= 10 ** (shift / 20)
    else:
        raise SizingError(f"the divider loop did not settle in {LOOP_STEPS} steps: {steps[-1]}")

    coupling, shunt = divider_caps(ratio, series, gate)
    # hand equations beside the testbenches, at the locked corners that the tables hold
    hand = {}
    for corner in (corner for corner in corners if corner in spice.corners()):
        corner_gate = stage2_device(corner, STAGE2_AMPS / (fingers * FINGER_UM))["cgs"]
        scale = cap_scale(corner)
        corner_ratio = divider_ratio(cmim(cmim_side(coupling), scale), cmim(cmim_side(shunt), scale), corner_gate)
        hand[corner] = 20 * math.log10(corner_ratio * stage1_transfer(corner, design))
    centres = {corner: tank_centres(corner, changes, work / "tanks" / corner) for corner in corners}
    for corner, found in centres.items():
        for name, frequency in found.items():
            if abs(frequency - tank_centre(corner, name)) > CENTRE_TOLERANCE_HZ:
                raise SizingError(f"the {name} tank sits at {frequency / 1e9:.3f} GHz at {corner}, not at the "
                                  f"{tank_centre(corner, name) / 1e9:.3f} GHz that TANK_CENTRE_HZ records")
    return {"targets": targets, "design": design, "stage2": stage2, "fingers": fingers, "ls2": ls2,
            "ratio": ratio, "cc_um": cmim_side(coupling), "cp_um": cmim_side(shunt), "cd_um": design["cd_um"],
            "series": series, "gate": gate, "steps": steps, "centres": centres, "hand": hand}


# ---------------------------------------------------------------- network solve
# The hand model above leaves out the ESD pair, the switch, Cdc and the RF
# model's gate network, which moved Zopt to about 105 + j28 ohm in the first
# cut. The solve below runs the whole front end instead: Cex, Ls and Lg are
# chosen so that Zin at the antenna is 50 ohm and NF at 50 ohm lies a set
# margin above NFmin, the smallest Cex that holds the noise match.
SNIM_TARGET_DB = 0.15
MATCH_OHMS     = 40.0
NETWORK_WORK   = spice.ROOT / "build" / "sizing"

ZIN_BENCH = """* Mulvira input impedance at 2.44 GHz
Venb endrv 0 0
Vtxb txdrv 0 {vdd}
Vsource src 0 dc 0 ac 1
Rsource src ant 50
Xdut ant rfout en tx iref vdd 0 mulvira
.control
ac lin 1 2.44e9 2.44e9
let zin = 50*v(ant)/(1 - v(ant))
let zin_re = real(zin)
let zin_im = imag(zin)
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"
.endc
"""


def network_changes(cex_um, ls_nh, lg_nh):
    side = f"{cex_um:.2f}u"
    return {("lna1", "XCex", "w"): side, ("lna1", "XCex", "l"): side,
            ("mulvira", "XLs", "l"): f"{ls_nh:.3f}n", ("mulvira", "XLg", "l"): f"{lg_nh:.3f}n"}


def network_point(corner, cex_um, ls_nh, lg_nh, tag):
    """Zin at the antenna and the source-pull figures of one trial network."""
    changes = network_changes(cex_um, ls_nh, lg_nh)
    folder = NETWORK_WORK / corner / tag
    with ThreadPoolExecutor(2) as pool:
        zin = pool.submit(frontend.run, corner, ZIN_BENCH, folder / "zin", changes)
        pull = pool.submit(frontend.run, corner, frontend.bench("sourcepull"), folder / "pull", changes)
        figures = spice.figures(zin.result())
        figures.update(noiseparams.figures(pull.result()))
    return figures


def network_solve(corner, start, target_db=SNIM_TARGET_DB):
    """Cex side (um), Ls and Lg (nH) for Zin = 50 ohm and NF50 - NFmin = target_db."""
    from scipy.optimize import least_squares

    count = [0]

    def residuals(x):
        count[0] += 1
        point = network_point(corner, *x, tag=f"trial{count[0]}")
        return [(point["zin_re"] - MATCH_OHMS) / SOURCE_OHMS, point["zin_im"] / SOURCE_OHMS,
                (point["nf50_less_nfmin_db"] - target_db) / 0.1]

    lower, upper = [4.0, 0.1, 2.0], [40.0, 3.0, 20.0]
    solution = least_squares(residuals, start, bounds=(lower, upper), diff_step=0.02, xtol=1e-3, max_nfev=40)
    best = network_point(corner, *solution.x, tag="solution")
    if max(abs(value) for value in residuals(solution.x)) > 0.05:
        raise SizingError(f"the network solve at {corner} did not converge: {best}")
    return solution.x, best


def network_report(corner, start):
    (cex_um, ls_nh, lg_nh), best = network_solve(corner, start)
    capacitance = (cex_um ** 2 * 1.5e-3 + 4 * cex_um * 4e-5) * 1e3
    print(f"Network solve at {corner}: Zin = {MATCH_OHMS:g} ohm and NF50 - NFmin = {SNIM_TARGET_DB:g} dB")
    rows = [
        ("Cex", f"{cex_um:.2f}", f"um square (about {capacitance:.0f} fF)"),
        ("Ls", f"{ls_nh:.3f}", "nH"),
        ("Lg", f"{lg_nh:.3f}", "nH"),
        ("Zin at antenna", f"{best['zin_re']:.1f} {best['zin_im']:+.1f}j", "ohm"),
        ("Zopt at antenna", f"{best['zopt_re_ohm']:.1f} {best['zopt_im_ohm']:+.1f}j", "ohm"),
        ("NFmin", f"{best['nfmin_db']:.3f}", "dB"),
        ("NF at 50 ohm", f"{best['nf50_db']:.3f}", "dB"),
    ]
    for label, value, unit in rows:
        print(f"  {label:<16} {value:>14}  {unit}")


def main():
    parser = argparse.ArgumentParser(description="SNIM input stage, mirror ratios, stage 2 and divider")
    parser.add_argument("--corner", default="tt", choices=list(spice.corners()))
    parser.add_argument("--width", type=float, help="solve at this W1 in um instead of the lowest NF")
    parser.add_argument("--network", nargs=3, type=float, metavar=("CEX_UM", "LS_NH", "LG_NH"),
                        help="solve Cex, Ls and Lg on the whole front end from this start")
    parser.add_argument("--split", action="store_true",
                        help="size stage 2 and the divider from the budget split into build/sizing/sizes.toml")
    arguments = parser.parse_args()
    try:
        if arguments.split:
            split_report()
        elif arguments.network:
            network_report(arguments.corner, arguments.network)
        else:
            report(arguments.corner, arguments.width)
    except (tables.TableError, SizingError, frontend.FrontEndError, spice.SpiceError,
            noiseparams.NoiseParameterError) as error:
        raise SystemExit(f"sizing: {error}")


if __name__ == "__main__":
    main()
