#!/usr/bin/env python3
"""Sampled behavioural model of the VELTA self-oscillating loop.

Signals are normalised to the corner's full scale (0.8 V peak differential at
1.2 V, scaled with vdda), so the DAC gives +-1 and an input of 1 is full
scale. The loop filter is INT1 with the resonator from INT2, the OTA1 pole,
INT2, an optional pole on the INT1 feedforward, the resistive sum and an
optional comparator pole. After the comparator come its delay, the RC delay
element with its crossing detector, the flip-flops and the NRZ DAC, whose
edges fall a fixed time after each clock edge.
"""

import ctypes
import math
import os
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

HERE = Path(__file__).resolve().parent
KERNEL_SOURCE = HERE / "sosdm_kernel.c"
KERNEL = Path(os.environ.get("VELTA_BUILD", HERE.parent / "build")) / "model" / "sosdm_kernel.so"

FS = 128e6
FULL_SCALE = 0.8
NOMINAL_VDD = 1.2
NOISE_DENSITY = 60e-9
SUBSTEPS = 32
# Rsum1 parallel Rsum2 (about 10 kohm) into about 20 fF of comparator input
SUM_POLE = 0.2e-9
WINDOW = (12e6, 20e6)
CENTRE = 16e6
# Rin C1 and R2 C2 of the sized circuit against the model's tau1 (40 kOhm with 1.209 pF and
# 1.185 pF, against 40 ns), and Rdac/Rin. The model's states are scaled (s1 = 1 is FS/1.209 at
# INT1's output), so OTA1's leak takes these real time constants, not tau1.
INT1_SCALE = 1.209
INT2_SCALE = 1.185
DAC_RATIO = 1.5


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    """Factors on every time constant of one kind, against typical."""

    name: str
    rc: float
    transistor: float
    hysteresis: float
    vdd: float
    temp: float
    resistor: float

    @property
    def full_scale(self):
        return FULL_SCALE * self.vdd / NOMINAL_VDD

    @property
    def noise_density(self):
        """INT1's input-referred density, which goes as sqrt(k T R)."""
        return NOISE_DENSITY * math.sqrt(self.resistor * (self.temp + 273.15) / 300.15)


def _corner(name, process_rc, transistor, vdd, temp, sheet):
    # rppd sheet 260 ohm/sq at typical with tc1 170e-6 and tc2 0.4e-6
    delta = temp - 27
    resistor = sheet / 260 * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    # a cross-coupled load's hysteresis goes as the overdrive at a constant-gm
    # current, 1/(mu R), and is read against the corner's own full scale
    mobility = ((temp + 273.15) / 300.15) ** -1.5
    hysteresis = 1 / (mobility * resistor) * NOMINAL_VDD / vdd
    return Corner(name, process_rc, transistor, round(hysteresis, 3), vdd, temp, round(resistor, 4))


# The three corners take the factors of the loop rule. The crossings take the
# RC factor that model/corner_probe.py measured at their passives and
# temperature, and the transistor factor measured at theirs where the
# transistors differ from a corner's (slow and cold, fast and hot at 1.08 V).
CORNERS = {
    "typical": _corner("typical", 1.0, 1.0, 1.2, 27, 260),
    "slow": _corner("slow", 1.21, 1.55, 1.08, 125, 286),
    "fast": _corner("fast", 0.81, 0.70, 1.32, -40, 234),
    "slow_cold": _corner("slow_cold", 1.194, 1.597, 1.08, -40, 286),
    "fast_hot": _corner("fast_hot", 0.830, 0.998, 1.08, 125, 234),
    "slow_bcs": _corner("slow_bcs", 0.830, 1.55, 1.08, 125, 234),
    "fast_wcs": _corner("fast_wcs", 1.194, 0.70, 1.32, -40, 286),
    # slow and fast with the factors that the probe measured there
    "slow_probe": _corner("slow_probe", 1.230, 1.608, 1.08, 125, 286),
    "fast_probe": _corner("fast_probe", 0.806, 0.653, 1.32, -40, 234),
}
MAIN_CORNERS = ("typical", "slow", "fast")
CROSSINGS = ("slow_cold", "fast_hot", "slow_bcs", "fast_wcs")
PROBED = ("slow_probe", "fast_probe")


def corner(name):
    if name not in CORNERS:
        raise ModelError(f"no corner '{name}'; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


@dataclass(frozen=True)
class Loop:
    """One loop at typical. Times in s, frequencies in Hz.

    hysteresis is the full width between the trip points, as a fraction of
    INT1's change at the comparator in one clock at zero input. At a corner
    the width follows the corner's hysteresis factor while INT1's change
    follows 1/RC, so the fraction moves by their product. rc_delay is
    the RC element's 50 % delay, RC ln 2. clocked is the extra clocked delay
    in clocks: 0 for one flip-flop, 0.5 for a first flip-flop on the falling
    edge, 1 for two on the rising edge. duty is the clock's high time in
    clocks, which places the falling edge. comparator_pole is the pole at the
    comparator input, at least the summing resistors into the comparator's
    input capacitance.
    """

    fz: float = 6e6
    fr: float = 0.6e6
    rc_delay: float = 5e-9
    hysteresis: float = 0.0
    clocked: float = 0.0
    feedforward_pole: float = 0.0
    comparator_pole: float = SUM_POLE
    tau1: float = 40e-9
    ota_pole: float = 0.5e-9
    ota_gain: float = math.inf
    comparator_delay: float = 0.8e-9
    detector_delay: float = 0.2e-9
    clock_to_dac: float = 0.2e-9
    fs: float = FS
    duty: float = 0.5
    delay_element: str = "rc"
    corner: str = "typical"

    def __post_init__(self):
        for name in ("rc_delay", "hysteresis", "feedforward_pole", "comparator_pole", "ota_pole",
                     "comparator_delay", "detector_delay", "clock_to_dac", "fz", "fr"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"{name} = {value} must be a finite number of at least 0")
        if not self.ota_gain > 0:
            raise ModelError(f"ota_gain = {self.ota_gain} must be positive")
        if not (self.tau1 > 0 and self.fs > 0):
            raise ModelError("tau1 and fs must be positive")
        if self.clocked not in (0, 0.5, 1):
            raise ModelError(f"clocked = {self.clocked}: the extra clocked delay is 0, 0.5 or 1 clock")
        if not 0.25 <= self.duty <= 0.75:
            raise ModelError(f"duty = {self.duty}: the clock's high time must lie within 0.25 to 0.75 of a clock")
        if self.clock_to_dac >= 1 / self.fs:
            raise ModelError("the DAC edge must come within one clock of its clock edge")
        if self.delay_element not in ("rc", "clocked"):
            raise ModelError(f"delay_element '{self.delay_element}' is neither 'rc' nor 'clocked'")
        if self.delay_element == "rc" and self.rc_delay == 0:
            raise ModelError("the delay element is the RC element, which has no delay")
        if self.delay_element == "clocked" and self.clocked == 0:
            raise ModelError("a clocked delay element needs a clocked stage (clocked 0.5 or 1)")
        if self.corner != "typical":
            return
        carrier = first_order_carrier(self)
        if self.fz >= carrier:
            raise ModelError(f"fz {self.fz / 1e6:.3g} MHz is not under the first-order carrier "
                             f"{carrier / 1e6:.3g} MHz")
        if self.fr > 0 and self.fr >= self.fz:
            raise ModelError(f"fr {self.fr / 1e6:.3g} MHz must lie under fz {self.fz / 1e6:.3g} MHz")

    def halved(self):
        """The halved-delay fault: half the RC element, or the opposite edge for a clocked stage."""
        if self.delay_element == "rc":
            return replace(self, rc_delay=self.rc_delay / 2)
        if self.clocked != 1:
            raise ModelError("a half-clock stage has no opposite edge that halves it")
        return replace(self, clocked=0.5)

    def at(self, corner):
        """Time constants of this loop at a corner; the design checks against the carrier are
        made on the typical loop only."""
        if self.corner != "typical":
            raise ModelError(f"this loop is already scaled to the {self.corner} corner")
        c = corner
        return replace(
            self, corner=c.name,
            fz=self.fz / c.rc, fr=self.fr / c.rc, rc_delay=self.rc_delay * c.rc, tau1=self.tau1 * c.rc,
            feedforward_pole=self.feedforward_pole * c.rc,
            hysteresis=self.hysteresis * c.hysteresis * c.rc,
            ota_pole=self.ota_pole * c.transistor, comparator_pole=self.comparator_pole * c.transistor,
            comparator_delay=self.comparator_delay * c.transistor,
            detector_delay=self.detector_delay * c.transistor, clock_to_dac=self.clock_to_dac * c.transistor,
        )


def clocked_delay(loop):
    """The clocked stage's delay in clocks: a falling-edge flip-flop samples 1 - duty before the next rising edge."""
    return 1 - loop.duty if loop.clocked == 0.5 else loop.clocked


def excess_delay(loop):
    """Transistor delay from the comparator input to the DAC, with the OTA1 and comparator poles."""
    return loop.ota_pole + loop.comparator_pole + loop.comparator_delay + loop.detector_delay + loop.clock_to_dac


def first_order_carrier(loop):
    """f0 = 1/(4 d_t) of the sampled loop, d_t = d + Ts/2, with the hysteresis term."""
    ts = 1 / loop.fs
    d_t = loop.rc_delay + excess_delay(loop) + clocked_delay(loop) * ts + ts / 2
    return 1 / (4 * d_t + 2 * loop.hysteresis * ts)


# --- loop filter ---

@dataclass
class Filter:
    """State space of the loop filter in clock periods: ds/dt = A s + bx x + by y, c = cvec s."""

    a: np.ndarray
    bx: np.ndarray
    by: np.ndarray
    cvec: np.ndarray
    names: list = field(default_factory=list)


def loop_filter(loop):
    ts = 1 / loop.fs
    tau1 = loop.tau1 / ts
    wz = 2 * math.pi * loop.fz * ts
    wr = 2 * math.pi * loop.fr * ts
    # INT2's time constant is set so that the feedforward weight of INT1 is 1
    # and that of INT2 is wz tau2, which puts the zero at fz.
    tau2 = tau1
    names = ["int1", "ota1", "int2"]
    if loop.feedforward_pole > 0:
        names.append("feedforward")
    if loop.comparator_pole > 0:
        names.append("comparator")
    index = {name: i for i, name in enumerate(names)}
    size = len(names)
    a = np.zeros((size, size))
    bx = np.zeros(size)
    by = np.zeros(size)
    i1, o1, i2 = index["int1"], index["ota1"], index["int2"]
    # resonator: wr^2 = 1/(tau_r tau2)
    tau_r = 1 / (wr ** 2 * tau2) if wr > 0 else math.inf
    bx[i1] = 1 / tau1
    by[i1] = -1 / tau1
    a[i1, i2] = -1 / tau_r
    if math.isfinite(loop.ota_gain):
        a[i1, i1] = -int1_leak(loop) * ts
    if loop.ota_pole > 0:
        tp = loop.ota_pole / ts
        a[o1, i1] = 1 / tp
        a[o1, o1] = -1 / tp
    else:
        # no pole: the OTA output state follows INT1 exactly
        a[o1] = a[i1]
        bx[o1] = bx[i1]
        by[o1] = by[i1]
    a[i2, o1] = 1 / tau2
    summed = np.zeros(size)
    if "feedforward" in index:
        f = index["feedforward"]
        tf = loop.feedforward_pole / ts
        a[f, o1] = 1 / tf
        a[f, f] = -1 / tf
        summed[f] = 1
    else:
        summed[o1] = 1
    summed[i2] = wz * tau2
    if "comparator" in index:
        p = index["comparator"]
        tc = loop.comparator_pole / ts
        a[p] += summed / tc
        a[p, p] -= 1 / tc
        cvec = np.zeros(size)
        cvec[p] = 1
    else:
        cvec = summed
    return Filter(a, bx, by, cvec, names)


def int1_leak(loop):
    """INT1's decay rate in 1/s from OTA1's finite gain A: (1 + Rin/Rdac + Rin/Rr)/(A Rin C1).
    Rin C1 and R2 C2 follow tau1 across the corners, and Rin/Rr = wr^2 Rin C1 R2 C2."""
    if not math.isfinite(loop.ota_gain):
        return 0.0
    rc1 = INT1_SCALE * loop.tau1
    rc2 = INT2_SCALE * loop.tau1
    node = 1 + 1 / DAC_RATIO + (2 * math.pi * loop.fr) ** 2 * rc1 * rc2
    return node / (loop.ota_gain * rc1)


def driven(filt, *inputs):
    """The filter's matrix with held inputs appended as states, so that expm of it times t
    steps the filter and holds the inputs."""
    size = len(filt.a)
    block = np.zeros((size + len(inputs), size + len(inputs)))
    block[:size, :size] = filt.a
    for i, column in enumerate(inputs):
        block[:size, size + i] = column
    return block


def discrete(filt, substeps):
    """Exact step of 1/substeps clock with the inputs held."""
    size = len(filt.a)
    stepped = expm(driven(filt, filt.bx, filt.by) / substeps)
    return stepped[:size, :size].copy(), stepped[:size, size].copy(), stepped[:size, size + 1].copy()


def change_per_clock(loop):
    """INT1's change at the comparator in one clock at zero input, c per clock."""
    return 1 / (loop.tau1 * loop.fs)


# --- kernel ---

class _Params(ctypes.Structure):
    _fields_ = [
        ("states", ctypes.c_int), ("substeps", ctypes.c_int),
        ("ad", ctypes.POINTER(ctypes.c_double)), ("bx", ctypes.POINTER(ctypes.c_double)),
        ("by", ctypes.POINTER(ctypes.c_double)), ("c", ctypes.POINTER(ctypes.c_double)),
        ("hysteresis", ctypes.c_double), ("comparator_delay", ctypes.c_double),
        ("rc_tau", ctypes.c_double), ("detector_delay", ctypes.c_double),
        ("dac_offset", ctypes.c_double), ("clocked", ctypes.c_double),
        ("tone_amplitude", ctypes.c_double), ("tone_frequency", ctypes.c_double),
        ("noise_sigma", ctypes.c_double),
    ]


_library = None


def build_kernel():
    """Compile the kernel once; gcc 12 miscompiles some hosts under -march=native, so it is plain -O2."""
    KERNEL.parent.mkdir(parents=True, exist_ok=True)
    if KERNEL.exists() and KERNEL.stat().st_mtime >= KERNEL_SOURCE.stat().st_mtime:
        return KERNEL
    handle, temporary = tempfile.mkstemp(suffix=".so", dir=KERNEL.parent)
    os.close(handle)
    result = subprocess.run(["cc", "-O2", "-shared", "-fPIC", "-o", temporary, str(KERNEL_SOURCE), "-lm"],
                            capture_output=True, text=True)
    if result.returncode:
        os.unlink(temporary)
        raise ModelError(f"cc could not build {KERNEL_SOURCE.name}:\n{result.stderr}")
    os.replace(temporary, KERNEL)
    return KERNEL


def _kernel():
    global _library
    if _library is None:
        library = ctypes.CDLL(str(build_kernel()))
        library.sosdm_run.restype = ctypes.c_int
        _library = library
    return _library


@dataclass
class Runs:
    bits: np.ndarray
    peak: np.ndarray
    toggles: list
    final: np.ndarray
    loop: Loop
    corner: Corner


def reset_start(size, comparator):
    """Integrators shorted, flip-flops cleared (DAC at -1), comparator and delay element in one state."""
    state = np.zeros(size + 5)
    state[size:] = [comparator, comparator, comparator, comparator, -1]
    return state


def reached_starts(loop, corner, count, seed, level=1e-2):
    """States that the loop reaches in use: from reset in a random comparator state, with a random
    DC input within `level` of full scale and input noise, after 64 to 1087 cycles."""
    rng = np.random.default_rng(seed)
    size = len(loop_filter(loop.at(corner)).a)
    lengths = rng.integers(64, 1088, count)
    starts = np.array([reset_start(size, state) for state in rng.choice([-1.0, 1.0], count)])
    dc = rng.uniform(-level, level, count) * corner.full_scale
    runs = simulate(loop, corner, int(lengths.max()), starts, dc=dc, seeds=rng.integers(1, 2 ** 62, count),
                    noise=True, lengths=lengths)
    return runs.final


def simulate(loop, corner, cycles, starts, dc=0.0, amplitude=0.0, tone_bin=9, points=4096, phases=None,
             seeds=None, noise=False, forced=None, settle=0, toggles=0, substeps=SUBSTEPS, lengths=None):
    """Run the loop at a corner from each start for `cycles` clocks, or for its own entry of
    `lengths`. dc is in V (differential), amplitude a share of the corner's full scale."""
    if cycles <= 0:
        raise ModelError("a run needs at least one cycle")
    if not 0 <= amplitude < 1:
        raise ModelError(f"a tone of {amplitude} of full scale is not under full scale")
    scaled = loop.at(corner)
    filt = loop_filter(scaled)
    ad, bx, by = discrete(filt, substeps)
    size = len(filt.a)
    starts = np.atleast_2d(np.asarray(starts, dtype=float))
    if starts.shape[1] != size + 5:
        raise ModelError(f"a start of this loop holds {size + 5} values, not {starts.shape[1]}")
    count = len(starts)
    dcs = np.broadcast_to(np.asarray(dc, dtype=float), (count,)) / corner.full_scale
    if np.any(np.abs(dcs) + amplitude >= 1):
        raise ModelError("the input reaches full scale")
    phases = np.zeros(count) if phases is None else np.broadcast_to(np.asarray(phases, float), (count,))
    seeds = np.arange(count) if seeds is None else np.broadcast_to(np.asarray(seeds), (count,))
    ts = 1 / scaled.fs
    step = ts / substeps
    sigma = 0.0
    if noise:
        # piecewise-constant noise whose density below the step rate is the corner's own
        sigma = corner.noise_density / corner.full_scale / math.sqrt(2 * step)

    hysteresis = scaled.hysteresis * change_per_clock(scaled)
    params = _Params(
        size, substeps,
        np.ascontiguousarray(ad).ctypes.data_as(ctypes.POINTER(ctypes.c_double)),
        np.ascontiguousarray(bx).ctypes.data_as(ctypes.POINTER(ctypes.c_double)),
        np.ascontiguousarray(by).ctypes.data_as(ctypes.POINTER(ctypes.c_double)),
        np.ascontiguousarray(filt.cvec).ctypes.data_as(ctypes.POINTER(ctypes.c_double)),
        hysteresis, scaled.comparator_delay / ts, scaled.rc_delay / math.log(2) / ts,
        scaled.detector_delay / ts, scaled.clock_to_dac / ts, clocked_delay(scaled),
        amplitude, tone_bin / points, sigma,
    )
    keep = [ad, bx, by, filt.cvec]
    forced_pointer = None
    if forced is not None:
        forced = np.ascontiguousarray(forced, dtype=np.int8)
        if len(forced) < cycles:
            raise ModelError("the forced DAC pattern is shorter than the run")
        forced_pointer = forced.ctypes.data_as(ctypes.POINTER(ctypes.c_int8))
    bits = np.empty((count, cycles), dtype=np.int8)
    peak = np.empty((count, size))
    final = np.empty((count, size + 5))
    toggle_lists = []
    buffer = np.empty(max(toggles, 1))
    toggled = ctypes.c_int()
    library = _kernel()
    for r in range(count):
        start = np.ascontiguousarray(starts[r])
        row_bits = bits[r]
        row_peak = peak[r]
        own = cycles if lengths is None else int(lengths[r])
        if not 0 < own <= cycles:
            raise ModelError(f"run {r} asks for {own} cycles, outside 1 to {cycles}")
        status = library.sosdm_run(
            ctypes.byref(params), ctypes.c_int(own), ctypes.c_int(settle),
            start.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), ctypes.c_double(dcs[r]),
            ctypes.c_double(phases[r]), ctypes.c_uint64(int(seeds[r])), forced_pointer,
            row_bits.ctypes.data_as(ctypes.POINTER(ctypes.c_int8)),
            row_peak.ctypes.data_as(ctypes.POINTER(ctypes.c_double)),
            buffer.ctypes.data_as(ctypes.POINTER(ctypes.c_double)), ctypes.c_int(toggles),
            ctypes.byref(toggled), final[r].ctypes.data_as(ctypes.POINTER(ctypes.c_double)))
        if status:
            raise ModelError("an event queue of the kernel overflowed")
        if toggles:
            toggle_lists.append(buffer[:min(toggled.value, toggles)].copy() * ts)
    del keep
    return Runs(bits, peak, toggle_lists, final, loop, corner)


# --- figures ---

def carrier(bits, fs=FS):
    """Mean carrier of a record: DAC edges over twice its length."""
    bits = np.atleast_2d(bits)
    edges = np.count_nonzero(np.diff(bits, axis=1), axis=1)
    return edges * fs / (2 * bits.shape[1])


def half_periods(bits):
    """Lengths in clocks of the runs of equal bits between two edges."""
    edges = np.flatnonzero(np.diff(bits)) + 1
    return np.diff(edges)


CARRIER_INPUTS = (0.0, 0.5e-3, -0.5e-3)
SETTLE = 200


def carrier_runs(loop, corner, length, seeds=20, states=(1, -1), inputs=CARRIER_INPUTS, settle=SETTLE,
                 windows=None, start=None):
    """Mean carriers of the carrier bench's runs: from reset in each comparator state, at each DC
    input in V, with the input noise of seed 1 to `seeds`, measured after `settle` cycles.
    `start`, given a state, returns another start for it than reset.

    Returns an array [state, seed, input], or [window, state, seed, input] for a list of lengths.
    """
    size = len(loop_filter(loop.at(corner)).a)
    if start is None:
        def start(state):
            return reset_start(size, state)
    lengths = [length] if windows is None else list(windows)
    cycles = settle + max(lengths)
    count = len(states) * seeds * len(inputs)
    starts = np.empty((count, size + 5))
    dc = np.empty(count)
    seed = np.empty(count, dtype=np.int64)
    row = 0
    for state in states:
        for s in range(1, seeds + 1):
            for i, value in enumerate(inputs):
                starts[row] = start(state)
                dc[row] = value
                seed[row] = 1000 * (i + 1) + s
                row += 1
    runs = simulate(loop, corner, cycles, starts, dc=dc, seeds=seed, noise=True)
    shape = (len(states), seeds, len(inputs))
    values = np.array([carrier(runs.bits[:, settle:settle + n], loop.fs).reshape(shape) for n in lengths])
    return values[0] if windows is None else values


def farthest(values, axis=-1):
    """The carrier farthest from 16 MHz along an axis, which is what the bench prints."""
    values = np.asarray(values, dtype=float)
    index = np.expand_dims(np.argmax(np.abs(values - CENTRE), axis=axis), axis)
    return np.take_along_axis(values, index, axis).squeeze(axis)


def inside(values):
    values = np.asarray(values)
    return (values >= WINDOW[0]) & (values <= WINDOW[1])


def spread(figures):
    """Largest spread over the seeds of bench figures [length, state, seed], for each length."""
    figures = np.asarray(figures, dtype=float)
    return (figures.max(axis=2) - figures.min(axis=2)).max(axis=1)


def shortest(candidates, spreads, limit=0.5e6):
    """The first candidate length whose spread lies under `limit`, or None."""
    for length, value in zip(candidates, spreads):
        if value < limit:
            return length
    return None


def scatter_length(loop, corners, candidates, seeds=20, limit=0.5e6):
    """Shortest measurement length whose bench figure scatters by under `limit` over the seeds
    at every corner and comparator state, with the scatter of each candidate and the figures
    [length, state, seed] of each corner."""
    worst = np.zeros(len(candidates))
    figures = {}
    for name in corners:
        figures[name] = farthest(carrier_runs(loop, corner(name), None, seeds=seeds, windows=candidates))
        worst = np.maximum(worst, spread(figures[name]))
    return shortest(candidates, worst, limit), worst, figures


SQNR_POINTS = 4096
SQNR_BIN = 9
SQNR_SETTLE = 128
SQNR_SPREAD = 256


def tone_runs(loop, corner, level, runs, seed, spread=SQNR_SPREAD):
    """Records of the sndr bench's tone from reset: a random comparator state and tone phase, and
    the record taken after 128 plus up to `spread` cycles, so that it starts from varied states.
    Returns the records (runs x 4096 bits of +-1) and the run's peaks."""
    rng = np.random.default_rng(seed)
    size = len(loop_filter(loop.at(corner)).a)
    starts = np.array([reset_start(size, state) for state in rng.choice([-1.0, 1.0], runs)])
    phases = rng.uniform(0, 2 * math.pi, runs)
    offsets = SQNR_SETTLE + rng.integers(0, spread + 1, runs)
    result = simulate(loop, corner, SQNR_SETTLE + spread + SQNR_POINTS, starts, amplitude=level,
                      tone_bin=SQNR_BIN, points=SQNR_POINTS, phases=phases, settle=SQNR_SETTLE)
    records = np.array([bits[o:o + SQNR_POINTS] for bits, o in zip(result.bits, offsets)], dtype=float)
    return records, result.peak


def sqnr(loop, corner, runs=20, seed=11, dbfs=-6.0, osr=64):
    """Bitstream SNDR (no device noise) of each record of tone_runs."""
    import spectrum
    records, _ = tone_runs(loop, corner, 10 ** (dbfs / 20), runs, seed)
    return np.array([spectrum.analyse(record, SQNR_BIN, osr)["sndr_db"] for record in records])


def percentile5(values):
    return float(np.percentile(values, 5))


STABLE_LEVEL = 0.7
SLOW_MODE = 4e6


def stable(level_errors, sndrs, peak_ratio, dc_error, slowest):
    """The stability verdict from its figures: each tone within 0.5 dB of its level at an SNDR of
    at least 40 dB, INT1 and INT2 under three times their -6 dBFS peaks, the DC runs within 0.05
    of their input and with a carrier over 4 MHz."""
    return bool(max(level_errors) <= 0.5 and min(sndrs) >= 40 and peak_ratio < 3 and dc_error <= 0.05
                and slowest > SLOW_MODE)


def stability(loop, corner, runs=4, seed=13):
    """Whether the loop still converts at 0.7 of full scale without falling into a slow mode:
    a sine of 0.7 at bin 9 from reset, and DC inputs of +-0.7 from reset. The resonator leaves
    a finite DC gain, so the DC mean is not exact. Returns (ok, least SNDR, least DC carrier in
    Hz, largest peak ratio)."""
    import spectrum
    level = STABLE_LEVEL
    _, reference = tone_runs(loop, corner, 0.5, runs, seed)
    records, peaks = tone_runs(loop, corner, level, runs, seed)
    errors, sndrs = [], []
    for record in records:
        figures = spectrum.analyse(record, SQNR_BIN, 64)
        errors.append(abs(figures["signal_dbfs"] - 20 * math.log10(level)))
        sndrs.append(figures["sndr_db"])
    names = loop_filter(loop.at(corner)).names
    columns = [names.index("int1"), names.index("int2")]
    ratio = float((peaks[:, columns].max(axis=0) / reference[:, columns].max(axis=0)).max())
    size = len(names)
    dc = np.array([level, -level])
    resets = simulate(loop, corner, SQNR_SETTLE + 2048, np.array([reset_start(size, 1)] * 2),
                      dc=dc * corner.full_scale)
    tail = resets.bits[:, SQNR_SETTLE:]
    error = float(np.abs(tail.mean(axis=1) - dc).max())
    slowest = float(carrier(tail, loop.fs).min())
    return stable(errors, sndrs, ratio, error, slowest), float(min(sndrs)), slowest, ratio
