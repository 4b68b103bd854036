import os
import resource
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from ..waves import MeasureError, finite_figures
from . import decks, describing, leeson, loopgain, netlist, transient
from .touchstone import read_s2p

BIASES = np.arange(0.05, 1.0001, 0.025)
POINTS, FSTART, FSTOP = 401, 8e9, 12e9
HARMONIC = (41, 18e9, 22e9)
GATES = (-0.2, 1.2, 0.01)
DRAINS = np.arange(-0.2, 1.2001, 0.02)
NOISE_GRID = np.arange(-0.2, 1.2001, 0.05)
NOISE_BAND = (1e5, 1e7)
NOISE_POINTS = 21
OFFSET = 1e6
SIDE_STEP = 0.02
TUNE, TUNE_STEP, SUPPLY_STEP, BIAS_STEP = 0.45, 0.05, 0.03, 0.03
AMPLITUDES = np.arange(0.01, 0.5001, 0.01)
OPEN_LOOP = 0.05
FREQUENCY_MATCH = 0.02
RHIGH_MATCH = 0.02
RHIGH_PROBE = 1e-6
NOISE = ["frequency", "onoise_spectrum"]
# how the model's decks wire the bias and rail blocks, port by port: the one place to follow their port lists
BIAS_WIRING = {"VDD": "vdd", "VDDD": "vddd", "VSS": "0", "EN": "en", "HOLD": "hold", "THOLD": "thold", "VREF": "vref",
               "VBIAS": "vbias", "VHOLD": "vhold", "HOLDB": "holdb", "VBN": "vbn", "VBP": "vbp",
               "ENR": "enr"}
RAIL_WIRING = {"VDD": "vdd", "VDDD": "vddd", "VSS": "0", "EN": "enr", "VREF": "vref", "VBP": "vbp", "VCT": "vct"}


def say(text):
    print(f"model: {text}", file=sys.stderr)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {n: os.environ[n] for n in names}


def band(values):
    """The .noise fields of a deck: one decade sweep over the offsets."""
    values.update({"NSTART": f"{NOISE_BAND[0]:.4g}", "NSTOP": f"{NOISE_BAND[1]:.4g}"})
    return values


@dataclass
class Blocks:
    """Rail and bias block at the class-B load."""
    supply: float
    bias: float
    hold: float
    supply_noise: tuple


def wiring(text):
    """The instance lines of the bias and rail blocks for the decks, in the netlist's port order."""
    return {"BIAS": netlist.instance(text, "bias", "xbias", BIAS_WIRING),
            "RAIL": netlist.instance(text, "rail", "xrail", RAIL_WIRING)}


def blocks(run, env, wired):
    text = decks.simulate(run, "supply.sp", band({"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
                                                  **wired}))
    noise = decks.noise_sources(os.path.join(run, "supply_noise.raw"), NOISE_POINTS)
    return Blocks(decks.value(text, "vct"), decks.value(text, "vbias"), decks.value(text, "vhold"), noise)


def start_transient(run, env, wired, vct):
    steps = {s.name: s for s in transient.STEPS}
    return decks.start(run, "transient.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "BIAS": wired["BIAS"],
        "SUPPLY_WAVE": transient.wave(vct, steps["supply"], SUPPLY_STEP),
        "TUNE_WAVE": transient.wave(TUNE, steps["tune"], TUNE_STEP),
        "BIAS_WAVE": transient.wave(0.0, steps["bias"], BIAS_STEP),
        "RELEASE": f"{transient.RELEASE:.4g}", "RELEASE_END": f"{transient.RELEASE + 50e-12:.4g}",
        "STOP": f"{transient.STOP:.4g}"})


@dataclass
class OpenLoop:
    """S-parameter sweep of the cut core over gate bias, with its probes."""
    biases: np.ndarray
    couplings: np.ndarray
    resistors: dict
    pair: tuple
    gate_dc: float
    tankp_dc: float
    sweep: list
    sides: list
    harmonic: np.ndarray
    spectra: dict
    transfer: dict


def open_loop(run, env, wired, vct, biases, resistors, pair):
    text = decks.simulate(run, "openloop.sp", band({
        "HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "OPEN": "core_open.spice",
        "BIAS": wired["BIAS"],
        "VTUNE": TUNE, "VCT": f"{vct:.6f}", "BIASES": decks.listing(biases),
        "POINTS": POINTS, "FSTART": f"{FSTART:.4g}", "FSTOP": f"{FSTOP:.4g}", "FPROBE": "10e9", "STEP": SIDE_STEP,
        "HPOINTS": HARMONIC[0], "HSTART": f"{HARMONIC[1]:.4g}", "HSTOP": f"{HARMONIC[2]:.4g}"}))
    rows = decks.echoed(text, "coupling", len(biases))
    if not np.allclose([r[0] for r in rows], biases, atol=5e-5):
        raise MeasureError("coupling rows do not follow the bias sweep")
    gate_dc, tankp_dc, _ = decks.echoed(text, "operating", 1)[0]
    sweep = [read_s2p(os.path.join(run, f"open_{b:.4f}.s2p"), POINTS) for b in biases]
    sides = [read_s2p(os.path.join(run, f"side_{k}.s2p"), POINTS) for k in (1, 2)]
    harmonic = decks.columns(os.path.join(run, "harmonic.dat"),
                             ["frequency", "real(v(cp))", "imag(v(cp))", "real(gate)", "imag(gate)"], HARMONIC[0])
    spectra = {name: decks.noise_sources(os.path.join(run, f"noise_{name}.raw"), NOISE_POINTS)
               for name in ("v1", "v2", "gate")}
    nodes = {"v1": "v(xdut.v1)", "v2": "v(xdut.v2)", "gate": "v(gmean)", "ct": "v(ct)"}
    data = decks.columns(os.path.join(run, "transfer.dat"),
                         ["frequency"] + [f"{part}({n})" for n in nodes.values() for part in ("real", "imag")],
                         NOISE_POINTS)
    transfer = {"frequency": data[0]}
    transfer.update({name: data[1 + 2 * k] + 1j * data[2 + 2 * k] for k, name in enumerate(nodes)})
    couplings = np.array([r[1] for r in rows])
    return OpenLoop(biases, couplings, resistors, pair, gate_dc, tankp_dc, sweep, sides, harmonic, spectra, transfer)


@dataclass
class Device:
    """The pair device alone: DC table, drain-current noise at 10 GHz, low-frequency noise at the bias."""
    table: describing.DeviceTable
    noise: RegularGridInterpolator
    low_noise: tuple


def device(run, env, text, vct, bias):
    table_path = os.path.join(run, "table.dat")
    if os.path.exists(table_path):
        os.remove(table_path)
    log = decks.simulate(run, "device.sp", band({
        "HEADER": env["SIGNOFF_HEADER"], "DEVICE": netlist.pair_device(text),
        "DRAINS": decks.listing(DRAINS), "GATES": f"{GATES[0]} {GATES[1]} {GATES[2]}",
        "NOISE_DRAINS": decks.listing(NOISE_GRID), "NOISE_GATES": decks.listing(NOISE_GRID),
        "FREQUENCY": "10e9", "DRAIN": f"{vct:.6f}", "BIAS": f"{bias:.6f}"}))
    gates = np.round(np.arange(GATES[0], GATES[1] + GATES[2] / 2, GATES[2]), 6)
    data = decks.blocks(table_path, ["v-sweep", "i(vsense)"], DRAINS.size, gates.size)
    if not np.allclose(data[:, 0, :], gates, atol=1e-9):
        raise MeasureError("device table: gate sweep differs from the one asked for")
    table = describing.DeviceTable(gates, DRAINS, data[:, 1, :].T)

    grid = np.full((NOISE_GRID.size, NOISE_GRID.size), np.nan)
    for gate, drain, density in decks.echoed(log, "noise", NOISE_GRID.size ** 2):
        grid[np.argmin(abs(NOISE_GRID - gate)), np.argmin(abs(NOISE_GRID - drain))] = density ** 2
    if not np.all(grid > 0):
        raise MeasureError("drain-current noise grid has holes or zero densities")
    noise = RegularGridInterpolator((NOISE_GRID, NOISE_GRID), grid)

    low = tuple(decks.columns(os.path.join(run, "pair_noise.dat"), NOISE, NOISE_POINTS))
    return Device(table, noise, low)


def rhigh(run, env, geometries):
    """Each rhigh geometry of the core's bias resistors alone at the corner: (geometry, ohm, V^2/Hz in .noise)."""
    found = []
    for k, geometry in enumerate(geometries, start=1):
        log = decks.simulate(run, "rhigh.sp", {"HEADER": env["SIGNOFF_HEADER"], "GEOMETRY": geometry,
                                               "PROBE": RHIGH_PROBE, "CHECK": "1e5"}, out=f"rhigh_{k}.sp")
        volts = decks.echoed(log, "rhigh_volts", 1)[0][0]
        density = decks.echoed(log, "rhigh_noise", 1)[0][0]
        found.append((geometry, volts / RHIGH_PROBE, density ** 2))
    return found


def thermal(ohm, density, temperature):
    """Ratio of a resistor's .noise density to 4kTR; an error beyond RHIGH_MATCH, since a resistor that makes
    less than 4kTR would make the phase-noise estimate optimistic."""
    ratio = density / (4 * leeson.BOLTZMANN * temperature * ohm)
    if abs(ratio - 1) > RHIGH_MATCH:
        raise MeasureError(f"rhigh of {ohm * 1e-3:.3f} kohm makes {ratio:.3f} times 4kTR in .noise")
    return ratio


def simulate(env):
    """Every deck of the model at the corner; the transient runs beside the others."""
    run = env["SIGNOFF_DIR"]
    with open(env["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    with open(os.path.join(run, "core_open.spice"), "w") as handle:
        handle.write(netlist.open_core(text))
    resistors = netlist.bias_resistors(text)
    wired = wiring(text)
    found = blocks(run, env, wired)
    say(f"rail and bias blocks: VCT {found.supply:.4f} V at the class-B load, VBIAS {found.bias:.4f} V, "
        f"VHOLD {found.hold:.4f} V")
    running = start_transient(run, env, wired, found.supply)
    try:
        biases = np.unique(np.round(np.concatenate([BIASES, [found.bias, found.hold]]), 4))
        loop = open_loop(run, env, wired, found.supply, biases, resistors, netlist.pair_names(text))
        pair = device(run, env, text, found.supply, found.bias)
        checks = rhigh(run, env, netlist.geometries(text, [n for names in resistors.values() for n in names]))
    finally:
        decks.finish(*running)
    return found, loop, pair, checks, transient.measure(os.path.join(run, "transient.dat"))


@dataclass
class Sweep:
    """Randall-Hock gain over the bias sweep; zero-phase frequency, gain and QL where the loop has gain."""
    f: np.ndarray
    gains: np.ndarray
    zero: np.ndarray
    size: np.ndarray
    quality: np.ndarray

    def at(self, biases, field, bias):
        values = getattr(self, field)
        k = np.flatnonzero(np.isclose(biases, bias, atol=5e-5))
        if k.size != 1 or not np.isfinite(values[k[0]]):
            raise MeasureError(f"no open-loop {field} at {bias:.4f} V")
        return values[k[0]]


def loop_gains(sweep):
    f = sweep[0][0]
    gains, zero, size, quality = [], [], [], []
    for freq, s in sweep:
        if not np.array_equal(freq, f):
            raise MeasureError("bias points swept over different frequencies")
        g = loopgain.randall_hock(s)
        gains.append(g)
        # below threshold the loop is open and its phase means nothing
        if np.abs(g).max() < OPEN_LOOP:
            zero.append(np.nan)
            size.append(np.nan)
            quality.append(np.nan)
            continue
        f0 = loopgain.zero_phase(f, g)
        zero.append(f0)
        size.append(abs(loopgain.at(f, g, f0)))
        quality.append(loopgain.loaded_q(f, g, f0))
    return Sweep(f, np.array(gains), np.array(zero), np.array(size), np.array(quality))


def onset(biases, size):
    """Gate bias where the small-signal loop gain first rises through one, interpolated."""
    ok = np.isfinite(size)
    b, s = biases[ok], size[ok]
    rising = np.flatnonzero((s[:-1] < 1) & (s[1:] >= 1))
    if rising.size == 0:
        raise MeasureError(f"small-signal loop gain never reaches one (largest {s.max():.3f})")
    i = rising[0]
    return b[i] + (b[i + 1] - b[i]) * (1 - s[i]) / (s[i + 1] - s[i])


def gate_only_amplitude(sweep, biases, bias, coupling):
    """Amplitude where the loop gain averaged over the gate swing alone falls to one, or None."""
    previous = None
    limit = min(bias - biases[0], biases[-1] - bias) / coupling
    for amplitude in AMPLITUDES[AMPLITUDES < limit]:
        g = describing.gate_swing_gain(biases, sweep.gains, bias, coupling * amplitude)
        size = abs(loopgain.at(sweep.f, g, loopgain.zero_phase(sweep.f, g)))
        if previous is not None and previous[1] >= 1 > size:
            return previous[0] + (amplitude - previous[0]) * (previous[1] - 1) / (previous[1] - size)
        previous = amplitude, size
    return None


def tank_of(found, loop, pair, sweep):
    """What the pair drives: the drive at which the small-signal loop gain is one, the drain's DC
    resistance from the operating point, the second-harmonic load from its probe."""
    table = pair.table
    series = (found.supply - loop.tankp_dc) / float(table.current(loop.gate_dc, loop.tankp_dc))
    threshold = onset(loop.biases, sweep.size)
    drain = found.supply
    for _ in range(20):
        drain = found.supply - series * float(table.current(threshold, drain))
    critical = np.interp(threshold, loop.biases, loop.couplings) * float(table.gm(threshold, drain)) \
        - float(table.gds(threshold, drain))
    second = 2 * sweep.at(loop.biases, "zero", found.bias)
    h = loop.harmonic
    load2 = complex(np.interp(second, h[0], h[1]), np.interp(second, h[0], h[2]))
    coupling2 = complex(np.interp(second, h[0], h[3]), np.interp(second, h[0], h[4]))
    say(f"small signal: loop gain one at {threshold:.4f} V, drive there {critical * 1e3:.3f} mS; at VBIAS "
        f"{sweep.at(loop.biases, 'size', found.bias):.3f} and QL {sweep.at(loop.biases, 'quality', found.bias):.2f}; "
        f"at VHOLD {sweep.at(loop.biases, 'size', found.hold):.3f}")
    return describing.Tank(critical, found.bias, found.supply, series, loop.biases, loop.couplings, load2, coupling2)


def matches(path, prefix):
    """An instance path under a prefix, whole names only (xrg10 is not under xrg1)."""
    return tuple(path.split("."))[:len(prefix)] == tuple(n.lower() for n in prefix)


def group(values, *groups):
    """Sums of per-device values by groups of instance path prefixes, and of the rest; an error if a prefix
    has no device, so that nothing named is left out."""
    found = [0.0] * len(groups)
    rest = 0.0
    for path, value in values.items():
        k = [i for i, prefixes in enumerate(groups) if any(matches(path, p) for p in prefixes)]
        if len(k) > 1:
            raise MeasureError(f"noise source {path} in two groups")
        if k:
            found[k[0]] = found[k[0]] + value
        else:
            rest = rest + value
    for prefixes in groups:
        for prefix in prefixes:
            if not any(matches(path, prefix) for path in values):
                raise MeasureError(f"no noise from {'.'.join(prefix)} in the spectrum")
    return (*found, rest)


def by_device(offsets, paths):
    """Each device's phase noise (linear, per Hz) over every path by which it moves the frequency; paths are
    (K in Hz/V, {device: density at that node in V/rtHz}). A device's paths add in amplitude, devices in power."""
    swing = {}
    for sensitivity, parts in paths:
        for device, density in parts.items():
            swing[device] = swing.get(device, 0.0) + np.abs(sensitivity) * density
    return {device: leeson.frequency_modulation(offsets, s, 1.0) for device, s in swing.items()}


def device_path(parts, prefix):
    """The one noise source of a spectrum under an instance path prefix."""
    found = [path for path in parts if matches(path, prefix)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} noise sources under {'.'.join(prefix)}, expected one")
    return found[0]


def phase_noise(env, found, loop, pair, measured, cycle, f0, loaded_q, tank_resistance):
    """Leeson on the tank and the pair's cycle-averaged noise, and the FM terms K^2 S / (2 fm^2) device by device."""
    temperature = float(env["SIGNOFF_TEMP"]) + 273.15
    offsets, supply_total, supply = found.supply_noise
    for name, spectrum in list(loop.spectra.items()) + [("transfer", (loop.transfer["frequency"],)),
                                                        ("pair", pair.low_noise)]:
        if not np.allclose(spectrum[0], offsets, rtol=1e-6):
            raise MeasureError(f"{name} taken at other offsets than the rail's noise")

    first = pair.noise(np.column_stack([cycle.gate, cycle.drain]))
    second = np.roll(first, describing.PHASES // 2)
    factor = leeson.noise_factor(leeson.pair_density(first, second), tank_resistance, temperature)
    power = leeson.signal_power(cycle.amplitude, tank_resistance)

    base = loop.sweep[int(np.flatnonzero(np.isclose(loop.biases, found.bias, atol=5e-5))[0])]
    middle = loopgain.zero_phase(base[0], loopgain.randall_hock(base[1]))
    shares = np.array([(loopgain.zero_phase(f, loopgain.randall_hock(s)) - middle) / SIDE_STEP for f, s in loop.sides])
    if np.sign(shares[0]) != np.sign(shares[1]):
        raise MeasureError("the two varactor sides move the frequency in opposite senses")
    shares = shares / shares.sum()
    say(f"transient sensitivities: {measured.varactor * 1e-6:.0f} MHz/V on the varactor voltage (sides "
        f"{shares[0]:.3f} and {shares[1]:.3f}), {measured.gate * 1e-6:.0f} MHz/V on the gates' dc, "
        f"{measured.centre * 1e-6:.0f} MHz/V on the centre tap")

    t = loop.transfer
    # above the varactor-bias corner the varactor gates follow vct through their coupling caps
    k_vct = np.abs(measured.centre * t["ct"] - measured.varactor * (shares[0] * t["v1"] + shares[1] * t["v2"])
                   + measured.gate * t["gate"])
    k_gate, k_sides = measured.gate, [measured.varactor * share for share in shares]

    # each device's noise at the gates' mean, which the gate sensitivity reads (half of a gate's own noise:
    # half the sensitivity on its own gate), and at each varactor node with that side's share
    gate, v1, v2 = (loop.spectra[name][2] for name in ("gate", "v1", "v2"))
    # each pair device's low-frequency drain noise referred to its own gate
    referred = np.sqrt(leeson.density_at(*pair.low_noise, offsets)) / float(pair.table.gm(found.bias, loop.tankp_dc))
    core = [(k_gate, gate), (k_sides[0], v1), (k_sides[1], v2),
            (k_gate / 2, {device_path(gate, ("xdut", name)): referred for name in loop.pair})]
    rail = [(k_vct, supply)]
    resistors = loop.resistors
    named = {"vbias": [("xbias",)],
             "gate_r": [("xdut", r) for node in ("G1", "G2") for r in resistors[node]],
             "varactor_r": [("xdut", r) for node in ("V1", "V2") for r in resistors[node]],
             "flicker": [("xdut", name) for name in loop.pair]}
    *parts, rest = group(by_device(offsets, core), *named.values())
    terms = {"leeson": leeson.leeson(offsets, f0, loaded_q, factor, power, temperature),
             "vct": leeson.dbc(sum(by_device(offsets, rail).values()))}
    terms.update({name: leeson.dbc(part) for name, part in zip(named, parts)})
    # hold switches, pair through its own .noise, varactor wells, tank loss, next stages, the copies of the deck
    terms["other"] = leeson.dbc(rest)
    # the reference reaches both VCT and VBIAS: device by device, its paths add in amplitude
    overall = leeson.total([terms["leeson"], leeson.dbc(sum(by_device(offsets, rail + core).values()))])

    def at_offset(values):
        return float(np.interp(np.log(OFFSET), np.log(offsets), values))

    def nv(parts, prefixes, scale=1.0):
        density = group({p: v ** 2 for p, v in parts.items()}, prefixes)[0]
        return f"{np.sqrt(at_offset(density)) * scale * 1e9:.2f}"

    near = int(np.argmin(abs(offsets - OFFSET)))
    largest = sorted(((p, v) for p, v in gate.items() if matches(p, ("xbias",))), key=lambda pv: -pv[1][near])
    say(f"sensitivities at 1 MHz: VCT {at_offset(k_vct) * 1e-6:.0f} MHz/V, gates' mean {k_gate * 1e-6:.0f} MHz/V "
        f"(half on each gate), varactor nodes {k_sides[0] * 1e-6:.0f} and {k_sides[1] * 1e-6:.0f} MHz/V")
    say(f"noise at 1 MHz in nV/rtHz: VCT {np.sqrt(at_offset(supply_total ** 2)) * 1e9:.2f}, VBIAS "
        f"{nv(gate, [('xbias',)])} at the gates' mean (largest "
        + ", ".join(f"{p.split('.')[1]} {v[near] * 1e9:.2f}" for p, v in largest[:3])
        + "), gate resistors " + " and ".join(nv(gate, [("xdut", r) for r in resistors[g]], 2) for g in ("G1", "G2"))
        + " at their own gates, varactor-node resistors "
        + " and ".join(nv(s, [("xdut", r) for r in resistors[n]]) for s, n in ((v1, "V1"), (v2, "V2")))
        + f", pair gate-referred {at_offset(referred) * 1e9:.2f}")
    say("phase noise at 1 MHz in dBc/Hz: " + ", ".join(f"{n} {at_offset(v):.2f}" for n, v in terms.items())
        + f"; total {at_offset(overall):.2f} (the terms in power {at_offset(leeson.total(list(terms.values()))):.2f})")

    with open(os.path.join(env["SIGNOFF_DIR"], "phase_noise.txt"), "w") as handle:
        handle.write(f"# phase noise of the model at {env['SIGNOFF_CORNER']} in dBc/Hz, an estimate built on .noise "
                     "(ngspice has no periodic noise); each device's paths add in amplitude, devices in power\n")
        handle.write("# offset_hz total " + " ".join(terms) + "\n")
        for k, offset in enumerate(offsets):
            handle.write(f"{offset:.6g} {overall[k]:.2f} " + " ".join(f"{terms[n][k]:.2f}" for n in terms) + "\n")

    return factor, at_offset(overall), {name: at_offset(values) for name, values in terms.items()}, at_offset(k_vct)


def model(env):
    found, loop, pair, checks, measured = simulate(env)

    temperature = float(env["SIGNOFF_TEMP"]) + 273.15
    for geometry, ohm, density in checks:
        ratio = thermal(ohm, density, temperature)
        say(f"lone rhigh {geometry} at {temperature - 273.15:.0f} C: {ohm * 1e-3:.3f} kohm, {density:.4g} V^2/Hz "
            f"in .noise, {ratio:.4f} times 4kTR")

    sweep = loop_gains(loop.sweep)
    tank = tank_of(found, loop, pair, sweep)
    amplitude, sustaining = describing.class_b(lambda a: describing.excess(pair.table, tank, a), AMPLITUDES)
    cycle = describing.swing(pair.table, tank, amplitude)
    say(f"describing function with the drain swing: {amplitude:.4f} V fundamental, gate coupling "
        f"{cycle.coupling:.4f}, drain dc {cycle.drain_dc:.4f} V, second harmonic {abs(cycle.second) * 1e3:.1f} mV")
    gate_only = gate_only_amplitude(sweep, loop.biases, found.bias, cycle.coupling)
    say("gate-only describing function, drain held at VCT: " +
        ("the loop gain never falls to one" if gate_only is None else f"{gate_only:.4f} V fundamental") +
        "; the class-B swing ends where the drain trough nears triode, so the model keeps the drain swing")

    large = describing.gate_swing_gain(loop.biases, sweep.gains, found.bias, cycle.coupling * amplitude)
    f0 = loopgain.zero_phase(sweep.f, large)
    loaded_q = loopgain.loaded_q(sweep.f, large, f0)
    if abs(f0 / measured.frequency - 1) > FREQUENCY_MATCH:
        raise MeasureError(f"open-loop zero-phase frequency {f0 * 1e-9:.4f} GHz is off the transient's "
                           f"{measured.frequency * 1e-9:.4f} GHz by more than {FREQUENCY_MATCH:.0%}")

    passive = loop.sweep[int(np.argmin(loop.biases))][1]
    tank_resistance = 1 / loopgain.at(sweep.f, loopgain.closed_admittance(passive), f0).real
    say(f"tank loss alone {tank_resistance:.1f} ohm differential, with the pair cut off; "
        f"the drive at loop gain one implies {2 / tank.critical:.1f} ohm")
    factor, total, terms, k_vct = phase_noise(env, found, loop, pair, measured, cycle, f0, loaded_q, tank_resistance)

    figures = {
        "amp_error_pct": abs(cycle.peak - measured.amplitude) / measured.amplitude * 100,
        "phase_noise_dbc_hz": total,
        "loaded_q": loaded_q,
        "startup_margin_db": 20 * np.log10(sweep.at(loop.biases, "size", found.hold)),
        "model_amp_v": cycle.peak,
        "model_fundamental_v": amplitude,
        "transient_amp_v": measured.amplitude,
        "sustaining_amp_v": sustaining,
        "release_amp_v": measured.release,
    }
    if sustaining > 0:
        figures["release_ratio"] = measured.release / (2 * 2 * sustaining)
    else:
        say("sustaining amplitude zero: the small-signal loop gain at VBIAS exceeds one, so class B grows from "
            "any release amplitude and there is no release ratio")
    figures.update({
        "f0_ghz": f0 * 1e-9,
        "transient_f0_ghz": measured.frequency * 1e-9,
        "noise_factor": factor,
        "tank_ohm": tank_resistance,
        "varactor_mhz_per_v": measured.varactor * 1e-6,
        "gate_mhz_per_v": measured.gate * 1e-6,
        "centre_tap_mhz_per_v": measured.centre * 1e-6,
        "vct_1mhz_mhz_per_v": k_vct * 1e-6,
    })
    figures.update({f"pn_{name}_dbc_hz": value for name, value in terms.items()})
    return figures


def main():
    started = time.process_time()
    try:
        env = environment()
        figures = finite_figures(lambda: model(env))
    except Exception as err:
        print(f"model: {type(err).__name__}: {err}".replace("=", ":"), file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice = children.ru_utime + children.ru_stime
    say(f"CPU {time.process_time() - started:.1f} s in python, {spice:.1f} s in ngspice")
    say("every figure below is an estimate of the model (describing function, and Leeson and FM terms on .noise), "
        "but transient_amp_v, transient_f0_ghz, release_amp_v and the sensitivities, which come from its transient")
    for name, v in figures.items():
        print(f"{name} = {v:.6g}")
    return 0
