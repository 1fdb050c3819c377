"""Block runs that give the model its parameters, at the corner that signoff sets.

Each deck includes signoff's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and the
top level opened at the loop nets (model/netlist.py), so C_int, R1 and every block come from
the same files as the transistor runs.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from . import loop, netlist

sys.path.insert(0, os.path.join(netlist.ROOT, "benches"))
import dutycycle as dc  # noqa: E402

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SWING = 0.5          # V, vo from vmid while OTA1's currents are taken; pair B is fully switched at 0.25 V
RAMP = 0.4           # V, vc ramps from vmid - RAMP to vmid + RAMP, well past both trips
TRIP_INPUTS = (-0.2, 0.0, 0.2)
ENABLE = 0.2e-6      # s, en rises over 5 ns from here in the start run and in the model bench's loop
START_STEP = 10e-9   # s, steps of the start's current table
START_MARGIN = 0.2   # V, the start table ends this far below vmid, ahead of the droop before the trip
TURN_LEAD = 300e-9   # s, vc is free from this long ahead of a trip, or 150 mV if that is longer
TURN_AFTER = 400e-9  # s, and until this long after it, or until 150 mV back on a slow ramp
TRANSIT = 4          # forced stretches between turns run at this many times OTA1's slope, 100 ns at least
DITHER_PAIRS = 72
DITHER_PAIR = 50e-9
DITHER_CURRENT = 8e-6
DITHER_BITS = 5
K_BOLTZMANN = 1.380649e-23


class BlockError(Exception):
    pass


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.name = environ.get("SIGNOFF_CORNER", "")
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.dvdd = float(environ["SIGNOFF_DVDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set: run through signoff") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BlockError(f"no file {path}")


def fixture(corner, subckt, ramped=False):
    """Supplies, reference, input network and pin loads around the opened top level, as the benches have them.

    A transient starts from a power-up ramp with uic, because the operating point of the
    disabled circuit fails at some corners. The input's common mode ramps with the supplies, as in
    the benches: held at avdd/2 from t = 0 it moved the first rise after enable by 15 ns.
    """
    supplies = ("Vavdd avdd 0 pwl(0 0 0.1u {vdd})\nVdvdd dvdd 0 pwl(0 0 0.1u {dvdd})\nVref avdd_ref 0 pwl(0 0 0.1u {vdd})"
                "\nVcm cm 0 pwl(0 0 0.1u {vdd/2})"
                if ramped else "Vavdd avdd 0 {vdd}\nVdvdd dvdd 0 {dvdd}\nVref avdd_ref 0 {vdd}\nVcm cm 0 {vdd/2}")
    return f"""\
.include {corner.header}
.include {corner.netlist}
.include {STDCELL}
{subckt}
.option rshunt=1e12
{supplies}
Iref avdd_ref iref_src 5u
Riref avdd_ref iref_src 100meg
XMclamp avdd_ref avdd_ref iref_src avdd_ref sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Viref iref_src iref 0
Eip vip cm vd 0 0.5
Ein vin cm vd 0 -0.5
Rip vip inp 1k
Rin vin inn 1k
Vts1 tsel1 0 0
Vts0 tsel0 0 0
Ctpin tpin 0 20p
Rtpin tpin 0 1meg
Xload dload dout dvdd 0 sg13g2_inv_1
Cload dload 0 5f
Xdut inp inn iref en tsel1 tsel0 tpin dout avdd dvdd 0 {' '.join(netlist.INNER)} sdm_open
"""


def dither_code_zero(path=os.path.join(netlist.ROOT, "spice", "sdm_dither.sp")):
    """The dither's fixed resistor alone, in the top level's nets: R1 as it is at code 0.

    The register's latches have no single operating point with en held high, and the DC, AC and
    noise runs fail to find one at some corners, so those runs leave the dither out and keep
    its segment at code 0, where every switch is open and only the fixed resistor (xrb) remains.
    OTA1's currents, the capacitance on vc and OTA1's noise do not depend on the code.
    """
    if not os.path.isfile(path):
        raise BlockError(f"no dither netlist {path}")
    ports, fixed = None, None
    with open(path) as handle:
        for line in handle:
            fields = re.sub(r"\s\$.*$", "", line).split()
            if fields[:2] == [".subckt", "sdm_dither"]:
                ports = fields[2:]
            elif fields and fields[0].lower() == "xrb":
                fixed = fields
    if ports is None or fixed is None:
        raise BlockError(f"{path} has no subcircuit sdm_dither with a fixed resistor xrb")
    nets = netlist.instance("Xdither").split()[1:1 + len(ports)]
    if len(nets) != len(ports):
        raise BlockError("the top level's dither instance does not match its subcircuit's ports")
    mapping = dict(zip(ports, nets))
    missing = [net for net in fixed[1:4] if net not in mapping]
    if missing:
        raise BlockError(f"xrb reaches {', '.join(missing)}, which are not ports of sdm_dither")
    return " ".join(["Xdither_code0"] + [mapping[net] for net in fixed[1:4]] + fixed[4:]) + "\n"


def held(corner, noise_input=False):
    """vo held at vmid + swing, vc at vmid through Vhold, the phase forced."""
    subckt = netlist.opened("sdm_open", ["Xphase", "Xdither"]).replace(".ends sdm_open", dither_code_zero() + ".ends sdm_open")
    return fixture(corner, subckt) + f"""\
.param swing=0.5 phase=0
Ven en 0 {{dvdd}}
Vd vd 0 dc 0 ac {1 if noise_input else 0}
Bvo vo 0 v = v(vmid) + swing
Bvc vcref 0 v = v(vmid)
Vph ph 0 {{phase*vdd}}
Vphb phb 0 {{(1-phase)*vdd}}
"""


def run(corner, name, deck):
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{name}: model block run\n{deck}.end\n")
    log = os.path.join(corner.folder, f"{name}.log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path], cwd=corner.folder, stdout=out, stderr=subprocess.STDOUT,
                                env={**os.environ, "ROOT": netlist.ROOT})
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "\nError" in text or "error:" in text.lower():
        raise BlockError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    return text


def table(corner, filename, columns):
    path = os.path.join(corner.folder, filename)
    if not os.path.isfile(path):
        raise BlockError(f"ngspice wrote no {filename}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BlockError(f"{filename}: {error}") from None
    missing = [c for c in columns if c not in header]
    if missing or data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise BlockError(f"{filename}: columns {header}, {data.shape[0]} rows, missing {missing}")
    return {name: data[:, header.index(name)] for name in columns + [header[0]]}, header[0]


def ota1_currents(corner):
    """OTA1's current into vc against the input, with vo low and high, in both phases."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for swing in (-SWING, SWING):
        for phase in (0, 1):
            control += [f"alterparam swing={swing}", f"alterparam phase={phase}", "reset",
                        "dc vd -0.45 0.45 0.01", f"wrdata dc_{'lo' if swing < 0 else 'hi'}_{phase}.txt i(vhold)"]
    deck = held(corner) + "Vhold vc vcref 0\n.control\n" + "\n".join(control) + "\n.endc\n"
    run(corner, "ota1", deck)
    up, down = np.zeros((2, 91)), np.zeros((2, 91))
    vin = None
    for phase in (0, 1):
        low, sweep = table(corner, f"dc_lo_{phase}.txt", ["i(vhold)"])
        high, _ = table(corner, f"dc_hi_{phase}.txt", ["i(vhold)"])
        vin = low[sweep]
        up[phase] = low["i(vhold)"]
        down[phase] = -high["i(vhold)"]
    if len(vin) != 91:
        raise BlockError(f"the input sweep has {len(vin)} points")
    return vin, up, down


def capacitance(corner):
    """Everything on vc at 100 kHz, with and without C_int, from the small-signal admittance."""
    cap_alone = netlist.instance("XCint").split()
    cap_alone[1:3] = ["ncap", "0"]
    deck = held(corner) + f"""\
Vac vc vcref dc 0 ac 1
Vcap ncap 0 dc 0 ac 1
{' '.join(cap_alone)}
.control
set num_threads=1
alterparam swing=-{SWING}
reset
ac lin 1 100k 100k
let c_vc = -imag(i(vac))/(2*pi*100e3)
let c_cap = -imag(i(vcap))/(2*pi*100e3)
print c_vc c_cap
.endc
"""
    text = run(corner, "cap", deck)
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("c_vc", "c_cap"):
            values[parts[0].strip()] = float(parts[1])
    if set(values) != {"c_vc", "c_cap"} or not 1e-12 < values["c_cap"] < values["c_vc"] < 20e-12:
        raise BlockError(f"capacitances on vc not found or out of range: {values}")
    return values["c_vc"], values["c_cap"]


def noise(corner):
    """Input-referred noise density of OTA1 into a held vc, with vo low."""
    deck = held(corner, noise_input=True) + """\
Vhold vc vcref 0
Hout nout 0 vhold 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam swing=-0.5
reset
noise v(nout) vd dec 20 10 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
"""
    run(corner, "noise", deck)
    data, sweep = table(corner, "noise.txt", ["inoise_spectrum"])
    return data[sweep], data["inoise_spectrum"]


def rppd_noise_ratio(corner):
    """.noise of one rppd against 4kTR: near 1 when the kit's resistor model makes thermal noise."""
    r1 = netlist.instance("XR1").split()
    r1[1:4] = ["nr", "0", "0"]
    deck = f"""\
.include {corner.header}
Ir 0 nr dc 1u ac 0
{' '.join(r1)}
.control
set num_threads=1
op
let r_ohm = v(nr)/1u
print r_ohm
noise v(nr) ir lin 1 10k 10k
setplot noise1
let density = onoise_spectrum
print density
.endc
"""
    text = run(corner, "rppd_noise", deck)
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("r_ohm", "density"):
            values[parts[0].strip()] = float(parts[1])
    if len(values) != 2 or values["r_ohm"] <= 0:
        raise BlockError(f"the rppd noise run printed {values}")
    thermal = math.sqrt(4 * K_BOLTZMANN * (corner.temp + 273.15) * values["r_ohm"])
    return values["density"] / thermal, values["r_ohm"]


def ramp_schedule(corner, slopes, start=1.5e-6, hold=0.3e-6):
    """PWL points of vc and of the input: for each input, two cycles of a rise and a fall at its slopes."""
    # vc rises with the supplies: held at its first level from t = 0, the dither's latches
    # fail to converge during the power-up ramp at slow_cold
    middle = corner.vdd / 2
    time, level = [0.0, 0.1e-6, start], [0.0, middle - RAMP, middle - RAMP]
    drive = [(0.0, slopes[0][0])]
    ramps = []
    for vin, up, down in slopes:
        drive += [(time[-1], drive[-1][1]), (time[-1] + 2e-9, vin)]
        for _ in range(2):
            for rising, slope in ((True, up), (False, down)):
                begin = time[-1]
                end = begin + 2 * RAMP / slope
                time += [end, end + hold]
                target = middle + RAMP if rising else middle - RAMP
                level += [target, target]
                ramps.append((vin, rising, slope, begin, end))
    return time, level, drive, ramps


def trips(corner, c_vc, c_cap, vin_grid, up, down, dither=np.ones(1)):
    """Trip levels and loop delays from vc ramped at the slopes that OTA1 gives, C_int taken out.

    The ramp source carries OTA1's current less the charge of what stays on vc, which is added
    back before the trips are read (trip_tables).
    """
    slopes = []
    for vin in TRIP_INPUTS:
        i_up = np.interp(vin, vin_grid, up.mean(axis=0))
        i_down = np.interp(vin, vin_grid, down.mean(axis=0))
        slopes.append((vin, i_up / c_vc, i_down / c_vc))
    time, level, drive, ramps = ramp_schedule(corner, slopes)
    pwl_vc = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(time, level))
    pwl_in = " ".join(f"{t:.6g} {v:.6g}" for t, v in drive)
    stop = time[-1]
    deck = fixture(corner, netlist.opened("sdm_open", ["XCint"]), ramped=True) + f"""\
Ven en 0 pwl(0 0 0.2u 0 0.205u {{dvdd}})
Vd vd 0 pwl({pwl_in})
Vramp vc 0 pwl({pwl_vc})
""" + transient(stop, "ramp.txt", ["v(vc)", "v(vx)", "v(vo)", "v(vmid)", "i(vramp)"])
    run(corner, "trips", deck)
    wave, _ = table(corner, "ramp.txt", ["v(vc)", "v(vx)", "v(vo)", "v(vmid)", "i(vramp)"])
    return trip_tables(wave, ramps, c_vc - c_cap, c_vc, dither)


def trip_tables(wave, ramps, parasitic, c_vc, dither=np.ones(1)):
    """Trip level and delay of every ramp, averaged over the two phases at each slope, and the static levels.

    The trip is vc where vo crosses vmid, which is where dout switches. vc is taken from the mean
    of vmid, because vmid itself spikes by about 20 mV at each edge. OTA1 turns gradually, so the
    turn is the corner of the two straight ramps that its charge would give vc: vc is integrated
    from OTA1's current through the edge, and the incoming ramp is intersected with the outgoing one.
    The delay runs from the trip to that corner. The run starts from enable, so the dither's code at
    each ramp follows from the count of rises (as in loop.dout_edges), and every level is divided by
    its code's factor: the tables hold the levels at the reset code.
    """
    t = wave["time"]
    settled = t > 1.0e-6
    reference = float(np.median(wave["v(vmid)"][settled]))
    vc = wave["v(vc)"] - reference
    vo = wave["v(vo)"] - wave["v(vmid)"]
    vx = wave["v(vx)"] - reference
    current = wave["i(vramp)"] + parasitic * np.gradient(wave["v(vc)"], t)

    upper, lower, levels = [], [], {"thr_hi": [], "thr_lo": [], "swing_hi": [], "swing_lo": []}
    rise = 0
    for vin, rising, slope, begin, end in ramps:
        sign = 1 if rising else -1
        rise += rising
        factor = float(dither[(rise // 2 if rising else (rise + 1) // 2) % len(dither)])
        inside = (t >= begin) & (t <= end)
        tw, vow = t[inside], vo[inside] * sign
        cross = np.nonzero((vow[:-1] <= 0) & (vow[1:] > 0))[0]
        if len(cross) != 1:
            raise BlockError(f"vo crosses vmid {len(cross)} times on the ramp at {begin * 1e6:.2f} us")
        k = cross[0]
        t_x = tw[k] - vow[k] * (tw[k + 1] - tw[k]) / (vow[k + 1] - vow[k])
        level = float(np.interp(t_x, t, vc)) / factor

        # free vc through the edge, from 80 mV ahead of the trip to 250 ns after it
        t_a = max(t_x - 0.08 / slope, begin, t_x - 400e-9)
        t_b = t_x + 250e-9
        window = (t >= t_a) & (t <= t_b)
        tf, charge = t[window], current[window]
        free = np.interp(t_a, t, vc) + np.concatenate(([0.0], np.cumsum(
            0.5 * (charge[1:] + charge[:-1]) * np.diff(tf)))) / c_vc
        tail = tf > t_b - 30e-9
        outgoing = float(np.mean(charge[tail])) / c_vc
        if outgoing * sign >= 0 or np.ptp(charge[tail]) > 0.05 * abs(np.mean(charge[tail])):
            raise BlockError(f"OTA1's current has not turned and settled 250 ns after the trip at {t_x * 1e6:.3f} us")
        incoming = slope * sign
        corner = (free[-1] - np.interp(t_a, t, vc) + incoming * t_a - outgoing * tf[-1]) / (incoming - outgoing)
        # mean current of the ramp up to 80 mV ahead of the trip, where the turn takes over,
        # from the mirror of this trip on the other side: vo starts to leave full swing well before
        # the trip, and pair B's current with it
        span = (t >= begin) & (t <= t_a) & (sign * vc >= -abs(level * factor))
        if span.sum() < 10:
            raise BlockError(f"the ramp at {begin * 1e6:.2f} us has too few samples before its trip")
        efficiency = sign * float(np.mean(current[span])) / (slope * c_vc)
        (upper if rising else lower).append((slope, level, corner - t_x, efficiency))

        # static levels at the end of the hold that follows, after this edge's step
        index = np.argmin(np.abs(t - (end + 0.29e-6)))
        settled_factor = float(dither[((rise + 1) // 2) % len(dither)])
        levels["thr_lo" if rising else "thr_hi"].append(vx[index] / settled_factor)
        levels["swing_hi" if rising else "swing_lo"].append(vo[index])

    if not upper or not lower:
        raise BlockError("the trip run needs rising and falling ramps")

    def table_of(points):
        # both phases at each input: average the pairs of equal slope
        points = sorted(points)
        keys = sorted({round(p[0], -3) for p in points})
        rows = np.array([[np.mean([p[i] for p in points if round(p[0], -3) == key]) for i in range(4)]
                         for key in keys])
        return loop.Trip(rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3])

    static = {name: float(np.mean(values)) for name, values in levels.items()}
    return table_of(upper), table_of(lower), static


def rising_crossing(time, value, level):
    """First time value rises through level, interpolated."""
    rises = dc.crossings(time, value, level, rising=True)
    if not len(rises):
        raise BlockError(f"the waveform never rises through {level:.3g}")
    return float(rises[0])


def transient(stop, filename, vectors):
    """A transient of a block run from power-up, writing vectors to filename."""
    names = " ".join(vectors)
    return f"""\
.tran 1n {stop:.6g} 0 1n uic
.control
set num_threads=1
save {names}
run
set wr_singlescale
set wr_vecnames
wrdata {filename} {names}
.endc
"""


def start(corner, c_vc, vin_grid, up):
    """OTA1's current on the first ramp after enable, from the clamp's release at vss, as a Start.

    The opened top level runs from power-up with en rising at ENABLE and zero input, vc free on
    C_int. It stops before vc comes within START_MARGIN of vmid, so the table holds the bias and
    vmid coming up and OTA1's output leaving vss, and none of the droop ahead of the trip.
    """
    current = float(np.interp(0.0, vin_grid, up[0]))
    middle = corner.vdd / 2
    stop = ENABLE + 0.35e-6 + (middle - START_MARGIN / 2) * c_vc / current
    deck = fixture(corner, netlist.opened("sdm_open"), ramped=True) + f"""\
Ven en 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 5e-9:.6g} {{dvdd}})
Vd vd 0 0
""" + transient(stop, "start.txt", ["v(vc)", "v(vmid)", "v(en)"])
    run(corner, "start", deck)
    wave, _ = table(corner, "start.txt", ["v(vc)", "v(vmid)", "v(en)"])
    return start_table(wave, corner.dvdd / 2, c_vc, current)


def start_table(wave, threshold, c_vc, current, step=START_STEP):
    """Current factor of each step from enable until vc comes within START_MARGIN of the settled vmid."""
    t = wave["time"]
    enable = rising_crossing(t, wave["v(en)"], threshold)
    vmid = float(np.mean(wave["v(vmid)"][t > t[-1] - 100e-9]))
    reached = t[(t > enable) & (wave["v(vc)"] >= vmid - START_MARGIN)]
    end = reached[0] if len(reached) else t[-1]
    settled = float(np.interp(end, t, wave["v(vmid)"]))
    if abs(settled - vmid) > 2e-3 or abs(np.interp(end - 300e-9, t, wave["v(vmid)"]) - vmid) > 2e-3:
        raise BlockError("vmid moves by more than 2 mV at the end of the start table")
    bounds = np.arange(0.0, end - enable, step)
    if len(bounds) < 20:
        raise BlockError("the start run holds fewer than 20 steps after enable")
    vc = np.interp(enable + bounds, t, wave["v(vc)"])
    factor = c_vc * np.diff(vc) / (step * current)
    if abs(np.mean(factor[-5:]) - 1) > 0.05:
        raise BlockError(f"OTA1's current on the first ramp ends at {np.mean(factor[-5:]):.3f} of its DC value")
    return loop.Start(bounds, factor, vmid)


def turn_schedule(corner, slopes, upper, lower, dither, start=1.5e-6, hold=0.2e-6):
    """PWL points of the forcing source, of its switch (1 forced, 0 free) and of the input, and the turns.

    At each input vc makes two cycles, forced between turns and free from TURN_LEAD ahead of each
    expected trip to TURN_AFTER after it, longer on a slow ramp back and shorter where a fast one
    would reach the opposite trip. Two windows that nearly meet are joined. While vc is free the
    source follows the expected path, so that it takes over again with little step. Each turn is
    (input, rising, free from, expected trip, free until).
    """
    middle = corner.vdd / 2
    time, level = [0.0, 0.1e-6, start], [0.0, middle - RAMP, middle - RAMP]
    switch = [(0.0, 1.0)]
    drive = [(0.0, slopes[0][0])]
    turns = []
    rises = 0
    t, v = start, -RAMP

    def expected(rising, slope, rise_count):
        # a rise and the fall after it both meet the code of the rise's pair
        trip_level, delay = (upper if rising else lower).at(slope)
        trip_level *= float(dither[((rise_count + 1) // 2) % len(dither)])
        lead = max(TURN_LEAD * slope, 0.15)
        return trip_level, delay, trip_level - (lead if rising else -lead)

    for vin, up, down in slopes:
        if drive[-1][1] != vin:
            drive += [(t, drive[-1][1]), (t + 2e-9, vin)]
            t += hold
            time.append(t)
            level.append(middle + v)
        free = False
        for k in range(4):
            rising = k % 2 == 0
            sign = 1 if rising else -1
            slope, back = (up, down) if rising else (down, up)
            trip_level, delay, release = expected(rising, slope, rises)
            if not free:
                # vc may step where the source takes over, so OTA1 gets 100 ns before it is freed
                t += max(abs(release - v) / (TRANSIT * slope), 100e-9)
                v = release
                time.append(t)
                level.append(middle + v)
                switch += [(t, 1.0), (t + 1e-9, 0.0)]
                free, begin = True, t
            t_trip = t + sign * (trip_level - v) / slope
            t, v = t_trip + delay, trip_level + sign * slope * delay
            time += [t_trip, t]
            level += [middle + trip_level, middle + v]
            rises += rising
            opposite, _, next_release = expected(not rising, back, rises)
            # a fast ramp back stops 50 mV short of the opposite trip
            t_end = min(t_trip + max(TURN_AFTER, 0.15 / back), t + (sign * (v - opposite) - 0.05) / back)
            turns.append((vin, rising, begin, t_trip, t_end))
            v_end = v - sign * back * (t_end - t)
            if k < 3 and -sign * (next_release - v_end) / back < 100e-9:
                continue
            t, v = t_end, v_end
            time.append(t)
            level.append(middle + v)
            switch += [(t, 0.0), (t + 1e-9, 1.0)]
            free = False
    time.append(t + 50e-9)
    level.append(middle + v)
    return time, level, switch, drive, turns


def turns(corner, c_vc, vin_grid, up, down, upper, lower, dither=np.ones(1)):
    """Late and turn charges of the loop with vc free, set into the trip tables upper and lower.

    The trip run forces vc along a straight ramp through the trip. In the loop vc slows ahead of
    the trip as pair B starts to steer, and that moves the crossing of vo and the turn, so the
    turns are run again with vc free on C_int through each of them.
    """
    slopes = [(vin, np.interp(vin, vin_grid, up.mean(axis=0)) / c_vc,
               np.interp(vin, vin_grid, down.mean(axis=0)) / c_vc) for vin in TRIP_INPUTS]
    time, level, switch, drive, schedule = turn_schedule(corner, slopes, upper, lower, dither)

    def points(pairs):
        return " ".join(f"{a:.9g} {b:.6g}" for a, b in pairs)

    deck = fixture(corner, netlist.opened("sdm_open"), ramped=True) + f"""\
Ven en 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 5e-9:.6g} {{dvdd}})
Vd vd 0 pwl({points(drive)})
Vforce force 0 pwl({points(zip(time, level))})
Vswitch hold 0 pwl({points(switch)})
Sforce vc force hold 0 turn_switch
.model turn_switch sw vt=0.5 vh=0.2 ron=100 roff=1e12
""" + transient(time[-1], "turns.txt", ["v(vc)", "v(vo)", "v(vmid)"])
    run(corner, "turns", deck)
    wave, _ = table(corner, "turns.txt", ["v(vc)", "v(vo)", "v(vmid)"])
    params = loop.Parameters(c_vc, vin_grid, up, down, upper, lower, dither=dither)
    (upper.late, upper.charge), (lower.late, lower.charge) = turn_charges(wave, schedule, params)
    return upper, lower


def free_turn(t, vc, vo, window, rising, slopes, level, delay):
    """Late and turn charges over C (V) of one free turn against the model's path through it.

    window is (freed at, expected trip, window end), slopes (s_in, s_in with the ramp's
    efficiency, s_out with its efficiency), level the trip level at the dither's code and delay
    the loop delay, all from the tables. vc and vo are from vmid.
    """
    begin, expected, end = window
    coming, ramp, going = slopes
    sign = 1 if rising else -1
    inside = (t >= begin) & (t <= end)
    tw, vow = t[inside], vo[inside] * sign
    cross = np.nonzero((vow[:-1] <= 0) & (vow[1:] > 0))[0]
    times = tw[cross] - vow[cross] * (tw[cross + 1] - tw[cross]) / (vow[cross + 1] - vow[cross])
    if not len(times) or np.min(np.abs(times - expected)) > 200e-9:
        raise BlockError(f"vo does not cross vmid within 200 ns of the free turn at {expected * 1e6:.3f} us")
    t_x = float(times[np.argmin(np.abs(times - expected))])
    t_a = max(t_x - 0.08 / coming, t_x - 400e-9)
    if t_a < begin + 20e-9:
        raise BlockError(f"the turn at {t_x * 1e6:.3f} us was freed too late")

    late = (t_x - t_a - sign * (level - float(np.interp(t_a, t, vc))) / ramp) * ramp
    back = level - sign * 0.1
    returning = np.nonzero((t > t_x) & (t <= end))[0]
    past = np.nonzero(sign * (vc[returning] - back) < 0)[0]
    if not len(past) or past[0] == 0:
        raise BlockError(f"vc does not come back 100 mV from the trip at {t_x * 1e6:.3f} us in its window")
    k = returning[past[0]]
    free_back = t[k - 1] + (back - vc[k - 1]) * (t[k] - t[k - 1]) / (vc[k] - vc[k - 1])
    turn = (free_back - t_x - delay - (late + coming * delay + 0.1) / going) / (1 / coming + 1 / going)
    return late, turn


def turn_charges(wave, schedule, params):
    """Late and turn charges of every free turn, as the model's tables on the trip tables' slopes.

    From vc 80 mV ahead of the trip, the model's path is followed as loop.dout_edges runs it: the
    ramp to the trip level at the dither's code, the run-on for the loop delay, then the next ramp
    at its own phase's current. The free vo crosses vmid dt_trip after the model's trip, which the
    late charge C s_in dt_trip puts right. The free vc comes back 100 mV from the trip level
    later still, and the turn charge Q makes that up, since it adds Q/C (1/s_in + 1/s_out). Both
    are kept by the phase of the ramp that ends at the turn. Returns (late, charge) for the upper
    and for the lower trip.
    """
    t = wave["time"]
    reference = float(np.median(wave["v(vmid)"][t > 1.0e-6]))
    vc = wave["v(vc)"] - reference
    vo = wave["v(vo)"] - wave["v(vmid)"]
    found = {}
    rise = 0
    for vin, rising, begin, expected, end in schedule:
        sign = 1 if rising else -1
        phase = rise % 2
        rise += rising
        trip = params.upper if rising else params.lower
        coming = params.currents(vin, phase)[0 if rising else 1] / params.c_int
        going = params.currents(vin, rise % 2)[1 if rising else 0] / params.c_int
        going *= (params.lower if rising else params.upper).efficiency_at(going)
        ramp = coming * trip.efficiency_at(coming)

        level, delay = trip.at(coming)
        level *= params.scale(rise // 2 if rising else (rise + 1) // 2)
        late, turn = free_turn(t, vc, vo, (begin, expected, end), rising, (coming, ramp, going), level, delay)
        # the trip tables hold each input at the mean of its two phases' slopes
        key = np.interp(vin, params.vin, (params.i_up if rising else params.i_down).mean(axis=0)) / params.c_int
        found.setdefault((rising, phase), []).append((key, late * params.c_int, turn * params.c_int))

    tables = []
    for rising, trip in ((True, params.upper), (False, params.lower)):
        late, charge = np.zeros((2, len(trip.slope))), np.zeros((2, len(trip.slope)))
        for phase in (0, 1):
            for index, slope in enumerate(trip.slope):
                values = [(a, b) for key, a, b in found.get((rising, phase), [])
                          if math.isclose(key, slope, rel_tol=1e-6)]
                if not values:
                    raise BlockError(f"no free {'upper' if rising else 'lower'} turn in phase {phase} "
                                     f"at {slope:.4g} V/s")
                late[phase, index], charge[phase, index] = np.mean(values, axis=0)
        tables.append((late, charge))
    return tables


def band_noise(frequency, density, low, high):
    """rms of a one-sided density from low to high, trapezoidal on a log grid."""
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise BlockError(f"the noise run has no points from {low} to {high} Hz")
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside]))


def dither(corner, pairs=DITHER_PAIRS):
    """R1 at each code of the period dither over its whole cycle from reset, as trip-level factors.

    The top level's R1 and dither instances run alone for `pairs` pairs, clocked by ph with real
    edges, with I3's current forced through R1 into a held vmid, and R1 is read late in each pair.
    Its levels give the codes (the highest R1 is code 0), the codes give the register's bit stream,
    and the shortest linear recurrence that makes that stream (Berlekamp-Massey) carries the
    sequence on over the whole cycle. Returns the factors and R1 in ohms, a value a pair.
    """
    resistance = dither_run(corner, pairs)
    codes, levels = dither_codes(resistance)
    stream = code_bits(codes)
    taps = recurrence(stream)
    if 2 * len(taps) >= len(stream):
        raise BlockError(f"{len(stream)} bits of the dither's register cannot fix a recurrence of order {len(taps)}")
    cycle = cycle_codes(stream[:len(taps)], taps)
    ohms = levels[cycle]
    return ohms / ohms[0], ohms


def dither_run(corner, pairs):
    lines = [netlist.instance("XR1"), netlist.instance("Xdither")]
    supplied = {"vx", "vmid", "ph", "phb", "en_a", "en_ab", "avdd", "vss"}
    missing = supplied - {net for line in lines for net in line.split()[1:]}
    if missing:
        raise BlockError(f"R1 and the dither do not reach {', '.join(sorted(missing))}")
    period = DITHER_PAIR
    start = 0.4e-6
    stop = start + (pairs + 0.5) * period
    high = period / 2 - 2e-9
    deck = f"""\
.include {corner.header}
.include {corner.netlist}
.option rshunt=1e12
Vavdd avdd 0 pwl(0 0 0.1u {{vdd}})
Vvss vss 0 0
Vmid vmid 0 pwl(0 0 0.1u {{vdd/2}})
Ir1 vmid vx pwl(0 0 0.1u {DITHER_CURRENT:.6g})
Ven en_src 0 pwl(0 0 {start - 0.1e-6:.6g} 0 {start - 0.1e-6 + 2e-9:.6g} {{vdd}})
Venb enb_src 0 pwl(0 0 0.1u {{vdd}} {start - 0.1e-6:.6g} {{vdd}} {start - 0.1e-6 + 2e-9:.6g} 0)
Ren en_src en_a 1k
Renb enb_src en_ab 1k
Vph ph_src 0 pulse(0 {{vdd}} {start + period / 2:.6g} 2n 2n {high:.6g} {period:.6g})
Vphb0 phb_top 0 pwl(0 0 0.1u {{vdd}})
Vphb phb_src phb_top pulse(0 {{-vdd}} {start + period / 2:.6g} 2n 2n {high:.6g} {period:.6g})
Rph ph_src ph 500
Rphb phb_src phb 500
{chr(10).join(lines)}
* longer steps stop the run at an edge of ph (doc/notes/dither_bench_step.rst)
.tran 1n {stop:.6g} 0 2n
.control
set num_threads=1
save v(vx) v(vmid)
run
set wr_singlescale
set wr_vecnames
wrdata dither.txt v(vx) v(vmid)
.endc
"""
    run(corner, "dither", deck)
    wave, time_name = table(corner, "dither.txt", ["v(vx)", "v(vmid)"])
    time = wave[time_name]
    # late in each pair, the first read before the first rise of ph
    reads = start + period / 2 - 5e-9 + np.arange(pairs) * period
    if reads[-1] > time[-1]:
        raise BlockError("the dither run ends before its last pair")
    resistance = (np.interp(reads, time, wave["v(vx)"]) - np.interp(reads, time, wave["v(vmid)"])) / DITHER_CURRENT
    if not np.all(resistance > 0):
        raise BlockError("R1 reads negative in the dither run")
    return resistance


def dither_codes(resistance, bits=DITHER_BITS):
    """Code of each pair from R1's level, and R1 at each code; every code must be seen."""
    order = np.sort(resistance)
    spacing = (order[-1] - order[0]) / (2 ** bits - 1)
    if spacing <= 0:
        raise BlockError("R1 does not move in the dither run")
    breaks = np.nonzero(np.diff(order) > spacing / 4)[0]
    bounds = np.concatenate(([order[0] - spacing], (order[breaks] + order[breaks + 1]) / 2, [order[-1] + spacing]))
    if len(bounds) - 1 != 2 ** bits:
        raise BlockError(f"the dither run shows {len(bounds) - 1} levels of R1, need all {2 ** bits}")
    rank = np.searchsorted(bounds, resistance) - 1
    codes = 2 ** bits - 1 - rank
    levels = np.array([resistance[codes == code].mean() for code in range(2 ** bits)])
    return codes, levels


def code_bits(codes, bits=DITHER_BITS):
    """The register's bit stream, oldest first: the first code's bits, then each new bit 0."""
    mask = 2 ** (bits - 1) - 1
    for index in range(1, len(codes)):
        if codes[index] >> 1 != codes[index - 1] & mask:
            raise BlockError(f"the dither's code {codes[index - 1]} is followed by {codes[index]} at pair "
                             f"{index}: the register does not shift by one bit a pair")
    first = [(int(codes[0]) >> bit) & 1 for bit in range(bits - 1, -1, -1)]
    return np.array(first + [int(code) & 1 for code in codes[1:]], dtype=np.int8)


def recurrence(stream):
    """Taps t of the shortest recurrence s[n] = XOR of s[n - 1 - k] over the k where t[k] is 1 (Berlekamp-Massey)."""
    stream = [int(bit) for bit in stream]
    current, previous = [1], [1]
    order, shift = 0, 1
    for n in range(len(stream)):
        discrepancy = stream[n]
        for k in range(1, order + 1):
            discrepancy ^= current[k] & stream[n - k] if k < len(current) else 0
        if not discrepancy:
            shift += 1
            continue
        update = current + [0] * max(0, len(previous) + shift - len(current))
        for k, bit in enumerate(previous):
            update[k + shift] ^= bit
        if 2 * order <= n:
            previous, order, shift = current, n + 1 - order, 1
        else:
            shift += 1
        current = update
    current = current + [0] * max(0, order + 1 - len(current))
    return np.array(current[1:order + 1], dtype=np.int8)


def cycle_codes(seed, taps, bits=DITHER_BITS, longest=4096):
    """Codes a pair from the seed bits on, over one whole cycle of the recurrence."""
    order = len(taps)
    if order < bits:
        raise BlockError(f"the dither's recurrence has order {order}, less than its {bits} code bits")
    stream = [int(bit) for bit in seed]
    start = tuple(stream)
    while True:
        stream.append(sum(taps[k] * stream[-1 - k] for k in range(order)) % 2)
        if tuple(stream[-order:]) == start:
            break
        if len(stream) > longest:
            raise BlockError(f"the dither's sequence does not repeat within {longest} pairs")
    length = len(stream) - order
    codes = []
    for pair in range(length):
        window = stream[pair:pair + bits]
        codes.append(int("".join(str(bit) for bit in window), 2))
    return np.array(codes)
