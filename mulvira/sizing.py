# ---------------------------------------------------------------- mulvira/sizing.py
# SNIM input stage and mirror ratios from the gm/ID tables
import argparse
import math

import numpy as np
from scipy.optimize import brentq

from concurrent.futures import ThreadPoolExecutor

from mulvira import frontend, noiseparams, spice, tables

# ---------------------------------------------------------------- inputs
FREQUENCY      = 2.44e9      # Hz
STAGE1_AMPS    = 3.8e-3
STAGE2_AMPS    = 2.8e-3
LENGTH_UM      = 0.13        # M1, M2 and M3
SOURCE_OHMS    = 50.0
SOURCE_KELVIN  = 290.0
COIL_Q         = 10.0        # every coil a series L and R, R = omega L / Q
SWITCH_OHMS    = 4.0         # Mser on resistance, first estimate
REFERENCE_AMPS = {"M1": 220e-6, "M3": 200e-6}   # 20 uA through the 11:1 and 10:1 pre-mirror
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
def input_device(corner, width_um):
    """M1 at a width, current fixed, from the tables of one corner.

    M2 has M1's width and current and its gate at vdd, so its Vds equals its
    own Vgs and M1 sits at Vds1 = vdd - Vgs2.
    """
    settings = spice.corners()[corner]
    density = STAGE1_AMPS / width_um
    cascode_vgs = diode_gate(corner, density)
    vds = settings["vdd"] - cascode_vgs
    gm_id = gm_id_at(corner, vds, density)
    point = tables.lookup(corner, LENGTH_UM, vds, gm_id)

    gm = gm_id * STAGE1_AMPS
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
def mirror_widths(chosen):
    """Output and diode-connected reference widths of the M1 and M3 mirrors.

    Each reference carries its pre-mirror current at the Vgs its output needs, with its drain
    at that Vgs, so its width is 20 uA over the density at Vds = Vgs.
    """
    corner = chosen["corner"]
    vdd = spice.corners()[corner]["vdd"]
    m3 = tables.lookup(corner, LENGTH_UM, vdd, M3_GM_ID)
    widths = {}
    for name, width, vgs in (("M1", chosen["width_um"], chosen["vgs"]),
                             ("M3", STAGE2_AMPS / m3["id_per_w"], m3["vgs"])):
        widths[name] = (width, REFERENCE_AMPS[name] / current_density(corner, vgs, vgs))
    return widths


def mirror(corner, name, output_width, reference_width):
    """Output current and ID(vds_out) / ID(vds_ref) of one mirror at a corner."""
    vdd = spice.corners()[corner]["vdd"]
    reference_density = REFERENCE_AMPS[name] / reference_width
    vgs = diode_gate(corner, reference_density)
    density = reference_density
    for _ in range(ITERATIONS):
        # M1's drain sits below vdd by M2's Vgs, M3's drain at vdd
        vds = vdd - diode_gate(corner, density) if name == "M1" else vdd
        previous, density = density, current_density(corner, vds, vgs)
        if abs(density - previous) < 1e-7 * density:
            return {"vgs": vgs, "vds": vds, "current": density * output_width,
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
          f"diode-connected references")
    for name, (output_width, reference_width) in widths.items():
        print(f"  {name}: output {output_width:.1f} um, reference {reference_width:.3f} um, "
              f"ratio {output_width / reference_width:.1f}")
    print(f"  {'device':<6} {'corner':<8} {'vdd V':>6} {'Vgs V':>6} {'Vds ref V':>9} "
          f"{'Vds out V':>9} {'ID out mA':>9} {'ID(out)/ID(ref)':>15}")
    for name, (output_width, reference_width) in widths.items():
        for other, values in spice.corners().items():
            point = mirror(other, name, output_width, reference_width)
            print(f"  {name:<6} {other:<8} {values['vdd']:>6.2f} {point['vgs']:>6.3f} {point['vgs']:>9.3f} "
                  f"{point['vds']:>9.3f} {point['current'] * 1e3:>9.3f} {point['correction']:>15.3f}")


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
    parser = argparse.ArgumentParser(description="SNIM input stage and mirror ratios")
    parser.add_argument("--corner", default="tt", choices=list(spice.corners()))
    parser.add_argument("--width", type=float, help="solve at this W1 in um instead of the lowest NF")
    parser.add_argument("--network", nargs=3, type=float, metavar=("CEX_UM", "LS_NH", "LG_NH"),
                        help="solve Cex, Ls and Lg on the whole front end from this start")
    arguments = parser.parse_args()
    try:
        if arguments.network:
            network_report(arguments.corner, arguments.network)
        else:
            report(arguments.corner, arguments.width)
    except (tables.TableError, SizingError, frontend.FrontEndError, spice.SpiceError,
            noiseparams.NoiseParameterError) as error:
        raise SystemExit(f"sizing: {error}")


if __name__ == "__main__":
    main()
