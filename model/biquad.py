# ------------------------------------------------------------------------------
# biquad.py  small-signal model of the bandpass biquad
# ------------------------------------------------------------------------------
"""Model of one biquad section from the admittances of its block runs.

A section is the core with its output mirror, seen as a three-port (a, b, out)
whose admittance is G + sC. The core's named elements follow the design
document: MF (gate b, source a), MP (gate a, drain b), C_a, C_ab, C_b and the
transcapacitance C_t = c12 - c21 of the two-port. Sections are joined in a
chain, each one's out port on the next one's node a, for the section's
fixture and for the channel of two sections.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Channel noise over 4kT gm in saturation. The kit's thermal noise model
# (tnoimod 1) gives about these values for the filter's nfets and pfets in a
# .noise run at tt (each device's share against 4kT gm). The long-channel 2/3
# would read the output noise about 1.6 times low.
GAMMA_NFET = 2.0
GAMMA_PFET = 1.0

# Sweep that the response measures look at, as in the ac bench
SWEEP_START = 10e6
SWEEP_STOP = 1e9

# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

CORE_ELEMENTS = ("gm_p", "gm_f", "c_a", "c_ab", "c_b", "c_t", "g_a", "g_b")


@dataclass(frozen=True)
class Section:
    """Elements of one section, in siemens and farads."""

    # core, ports a and b
    gm_p: float
    gm_f: float
    c_a: float
    c_ab: float
    c_b: float
    c_t: float
    g_a: float
    g_b: float

    # output mirror, port out
    gm_c: float
    c_c: float
    g_o: float
    c_o: float

    # small couplings between out and the core's ports
    g_ob: float = 0.0
    c_ob: float = 0.0
    g_ao: float = 0.0
    c_ao: float = 0.0
    g_bo: float = 0.0
    c_bo: float = 0.0

    def admittance(self, freq) -> np.ndarray:
        """Three-port admittance at each frequency, shape (n, 3, 3)."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
        y = np.empty((s.size, 3, 3), dtype=complex)
        y[:, 0, 0] = self.g_a + self.gm_f + s * (self.c_a + self.c_ab)
        y[:, 0, 1] = -self.gm_f - s * self.c_ab
        y[:, 0, 2] = self.g_ao + s * self.c_ao
        y[:, 1, 0] = self.gm_p - s * (self.c_ab + self.c_t)
        y[:, 1, 1] = self.g_b + s * (self.c_ab + self.c_b)
        y[:, 1, 2] = self.g_bo + s * self.c_bo
        y[:, 2, 0] = self.gm_c + s * self.c_c
        y[:, 2, 1] = self.g_ob + s * self.c_ob
        y[:, 2, 2] = self.g_o + s * self.c_o
        return y

    @classmethod
    def from_admittance(cls, y: np.ndarray, freq: float) -> "Section":
        """Elements that give exactly the admittance y (3 x 3) at freq."""
        y = np.asarray(y, dtype=complex)
        if y.shape != (3, 3) or not np.all(np.isfinite(y)):
            raise ValueError("a section needs a finite 3 x 3 admittance")
        if not freq > 0:
            raise ValueError(f"extraction frequency must be positive, not {freq}")
        g = y.real
        c = y.imag / (2 * np.pi * freq)
        c_ab = -c[0, 1]
        gm_f = -g[0, 1]
        return cls(
            gm_p=g[1, 0], gm_f=gm_f,
            c_a=c[0, 0] - c_ab, c_ab=c_ab, c_b=c[1, 1] - c_ab,
            c_t=c[0, 1] - c[1, 0],
            g_a=g[0, 0] - gm_f, g_b=g[1, 1],
            gm_c=g[2, 0], c_c=c[2, 0], g_o=g[2, 2], c_o=c[2, 2],
            g_ob=g[2, 1], c_ob=c[2, 1], g_ao=g[0, 2], c_ao=c[0, 2],
            g_bo=g[1, 2], c_bo=c[1, 2])

    def scaled(self, name: str, factor: float) -> "Section":
        return replace(self, **{name: getattr(self, name) * factor})


# ------------------------------------------------------------------------------
# Characteristic polynomial of the core
# ------------------------------------------------------------------------------
# D(s) = det of the core's two-port with b otherwise open:
#   a2 = C_a (C_ab + C_b) + C_ab C_b - C_ab C_t
#   a1 = gm_p C_ab + gm_f (C_b - C_t) + g_a (C_ab + C_b) + g_b (C_a + C_ab)
#   a0 = gm_p gm_f + g_b (g_a + gm_f)


def characteristic(section: Section) -> tuple[float, float, float]:
    """Coefficients (a2, a1, a0) of D(s) = a2 s^2 + a1 s + a0."""
    p = section
    a2 = p.c_a * (p.c_ab + p.c_b) + p.c_ab * p.c_b - p.c_ab * p.c_t
    a1 = (p.gm_p * p.c_ab + p.gm_f * (p.c_b - p.c_t)
          + p.g_a * (p.c_ab + p.c_b) + p.g_b * (p.c_a + p.c_ab))
    a0 = p.gm_p * p.gm_f + p.g_b * (p.g_a + p.gm_f)
    return a2, a1, a0


def natural(section: Section) -> tuple[float, float]:
    """Natural frequency (Hz) and Q of D(s)."""
    a2, a1, a0 = characteristic(section)
    if a2 <= 0 or a0 <= 0 or a1 <= 0:
        raise ValueError("D(s) has no damped pair of poles")
    return np.sqrt(a0 / a2) / (2 * np.pi), np.sqrt(a0 * a2) / a1


# ------------------------------------------------------------------------------
# Chain of sections
# ------------------------------------------------------------------------------
# Each section's out port is the next section's node a, and the last section's
# out sits on a held node. Section k has node a at 2k and node b at 2k + 1, so
# its out port is node 2k + 2. A shunt is a capacitance from a node to vss.


@dataclass(frozen=True)
class Chain:
    sections: tuple
    shunts: tuple = ()   # (node, farads)

    @property
    def size(self) -> int:
        return 2 * len(self.sections)

    def ports(self, index: int) -> tuple:
        """Nodes of a section's ports a, b and out, None where out is held."""
        a = 2 * index
        out = a + 2 if index < len(self.sections) - 1 else None
        return a, a + 1, out

    def matrix(self, freq) -> np.ndarray:
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        total = np.zeros((freq.size, self.size, self.size), dtype=complex)
        for index, section in enumerate(self.sections):
            y = section.admittance(freq)
            nodes = self.ports(index)
            for i, row in enumerate(nodes):
                for j, column in enumerate(nodes):
                    if row is not None and column is not None:
                        total[:, row, column] += y[:, i, j]
        for node, capacitance in self.shunts:
            total[:, node, node] += 2j * np.pi * freq * capacitance
        return total

    def output(self, freq, node: int, index: int) -> np.ndarray:
        """Current that leaves one section's out port for a unit current
        into one node."""
        if not 0 <= index < len(self.sections) - 1:
            raise ValueError(f"section {index} has no out port inside the chain")
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        drive = np.zeros((freq.size, self.size, 1), dtype=complex)
        drive[:, node, 0] = 1.0
        volts = np.linalg.solve(self.matrix(freq), drive)[:, :, 0]
        y_out = self.sections[index].admittance(freq)[:, 2, :]
        return -np.einsum("nk,nk->n", y_out, volts[:, list(self.ports(index))])


# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------
# The section under test is driven by an identical source section, whose out
# port is node a, and loaded by an identical section, whose node a is out. The
# load's own out sits on a held node. Node order: source a, source b, a, b,
# load a, load b. The output is the current that leaves the out port.

NODE_A = 2
NODE_OUT = 4


@dataclass(frozen=True)
class Fixture:
    dut: Section
    source: Section
    load: Section

    @classmethod
    def strip(cls, section: Section) -> "Fixture":
        return cls(dut=section, source=section, load=section)

    @property
    def chain(self) -> Chain:
        return Chain((self.source, self.dut, self.load))

    def matrix(self, freq) -> np.ndarray:
        return self.chain.matrix(freq)

    def output(self, freq, node: int) -> np.ndarray:
        """Output current for a unit current into one node."""
        return self.chain.output(freq, node, 1)

    def response(self, freq) -> np.ndarray:
        """Output current over input current, H(j w)."""
        return self.output(freq, NODE_A)


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Two sections in cascade between a source section and a load section, as in
# the channel's fixture. Node order: source a, source b, in, first b, mid,
# second b, out, load b. The balance capacitor sits from mid to vss.

CHANNEL_IN = 2
CHANNEL_MID = 4


@dataclass(frozen=True)
class Channel:
    first: Section
    second: Section
    source: Section
    load: Section
    balance: float = 0.0   # F, mid to vss

    @classmethod
    def strip(cls, section: Section, balance: float = 0.0) -> "Channel":
        return cls(first=section, second=section, source=section, load=section,
                   balance=balance)

    @property
    def chain(self) -> Chain:
        return Chain((self.source, self.first, self.second, self.load),
                     shunts=((CHANNEL_MID, self.balance),))

    def output(self, freq, node: int) -> np.ndarray:
        """Current out of the second section's out port for a unit current
        into one node."""
        return self.chain.output(freq, node, 2)

    def response(self, freq) -> np.ndarray:
        """Output current over the input current into in."""
        return self.output(freq, CHANNEL_IN)


# ------------------------------------------------------------------------------
# Response measures
# ------------------------------------------------------------------------------


def peak(freq, magnitude) -> tuple[float, float]:
    """Frequency and height of the largest sample, refined by a parabola in
    log frequency through it and its neighbours."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size < 3 or freq.shape != magnitude.shape:
        raise ValueError("a peak needs at least three samples of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ValueError("response holds a value that is not a number")
    index = int(np.argmax(magnitude))
    if index == 0 or index == freq.size - 1:
        raise ValueError("response has no peak inside the sweep")
    x = np.log(freq[index - 1:index + 2])
    a, b, c = np.polyfit(x - x[1], magnitude[index - 1:index + 2], 2)
    if a >= 0:
        return float(freq[index]), float(magnitude[index])
    offset = -b / (2 * a)
    return float(np.exp(x[1] + offset)), float(c - b * b / (4 * a))


def half_power(freq, magnitude, level: float) -> tuple[float, float]:
    """Frequencies where the magnitude crosses level below and above its
    largest sample, by interpolation in log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    index = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[:index] < level)[0]
    above = np.nonzero(magnitude[index:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ValueError("response does not fall to the half-power level inside the sweep")
    low_index = below[-1]
    high_index = index + above[0]

    def crossing(i: int) -> float:
        x0, x1 = np.log(freq[i]), np.log(freq[i + 1])
        y0, y1 = magnitude[i], magnitude[i + 1]
        return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))

    return crossing(low_index), crossing(high_index - 1)


@dataclass(frozen=True)
class Band:
    f0: float
    gain: float
    low: float
    high: float

    @property
    def q(self) -> float:
        return self.f0 / (self.high - self.low)

    @property
    def gain_db(self) -> float:
        return 20 * np.log10(self.gain)


def measure(freq, magnitude) -> Band:
    """Peak and -3 dB band of a sampled magnitude."""
    f0, height = peak(freq, magnitude)
    low, high = half_power(freq, magnitude, height / np.sqrt(2))
    return Band(f0, height, low, high)


def band_of(function, start: float = SWEEP_START, stop: float = SWEEP_STOP,
            points: int = 2001) -> Band:
    """Peak and -3 dB band of |function(f)|, refined with scipy."""
    grid = np.geomspace(start, stop, points)
    magnitude = np.abs(function(grid))
    f_peak, _ = peak(grid, magnitude)
    index = int(np.argmax(magnitude))
    result = optimize.minimize_scalar(
        lambda x: -np.abs(function(np.exp(x)))[0],
        bounds=(np.log(grid[index - 1]), np.log(grid[index + 1])),
        method="bounded", options={"xatol": 1e-9})
    f0 = float(np.exp(result.x)) if result.success else f_peak
    height = float(np.abs(function(f0))[0])
    level = height / np.sqrt(2)
    low_guess, high_guess = half_power(grid, magnitude, level)

    def excess(f: float) -> float:
        return float(np.abs(function(f))[0]) - level

    low = optimize.brentq(excess, low_guess / 1.01, min(f0, low_guess * 1.01))
    high = optimize.brentq(excess, max(f0, high_guess / 1.01), high_guess * 1.01)
    return Band(f0, height, low, high)


def fixture_band(fixture: Fixture) -> Band:
    return band_of(fixture.response)


def channel_band(channel: Channel) -> Band:
    return band_of(channel.response)


# ------------------------------------------------------------------------------
# Elements over frequency
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Table:
    """Three-port admittance of one block run over a frequency sweep."""

    freq: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        if self.y.shape != (self.freq.size, 3, 3) or self.freq.size < 2:
            raise ValueError("admittance table has the wrong shape")
        if np.any(np.diff(self.freq) <= 0):
            raise ValueError("admittance table frequencies must rise")
        if not (np.all(np.isfinite(self.freq)) and np.all(np.isfinite(self.y))):
            raise ValueError("admittance table holds a value that is not a number")

    def section(self, freq: float) -> Section:
        """Elements at freq, each interpolated in log frequency."""
        if not self.freq[0] <= freq <= self.freq[-1]:
            raise ValueError(f"{freq / 1e6:.1f} MHz is outside the block run's sweep "
                             f"({self.freq[0] / 1e6:.0f} to {self.freq[-1] / 1e6:.0f} MHz)")
        x = np.log(self.freq)
        g = self.y.real
        c = self.y.imag / (2 * np.pi * self.freq[:, None, None])
        g_at = np.empty((3, 3))
        c_at = np.empty((3, 3))
        for i in range(3):
            for j in range(3):
                g_at[i, j] = np.interp(np.log(freq), x, g[:, i, j])
                c_at[i, j] = np.interp(np.log(freq), x, c[:, i, j])
        return Section.from_admittance(g_at + 2j * np.pi * freq * c_at, freq)


def settle(table: Table, band_of_section, start: float = 150e6,
           tolerance: float = 1e-6, iterations: int = 40) -> tuple[Band, Section]:
    """Band with every element taken at the band's own f0.

    The real parts of the two-port rise with frequency (channel resistance
    in series with gate capacitance), so the elements are read at the
    resonance that they set, found by fixed-point iteration.
    """
    freq = start
    for _ in range(iterations):
        section = table.section(freq)
        band = band_of_section(section)
        if abs(band.f0 / freq - 1) < tolerance:
            return band, section
        freq = band.f0
    raise RuntimeError("model f0 did not settle")


def solve_f0(table: Table, start: float = 150e6, tolerance: float = 1e-6,
             iterations: int = 40) -> tuple[Band, Section]:
    """Band of the strip, elements at its f0."""
    return settle(table, lambda section: fixture_band(Fixture.strip(section)),
                  start, tolerance, iterations)


def solve_channel(table: Table, balance: float = 0.0, start: float = 150e6,
                  tolerance: float = 1e-6, iterations: int = 40) -> tuple[Band, Section]:
    """Band of the channel of identical sections, elements at its f0."""
    return settle(table, lambda section: channel_band(Channel.strip(section, balance)),
                  start, tolerance, iterations)


# ------------------------------------------------------------------------------
# Sensitivities and budget
# ------------------------------------------------------------------------------


def f0_of(dut: Section, source: Section, load: Section) -> float:
    return fixture_band(Fixture(dut=dut, source=source, load=load)).f0


def sensitivities(section: Section, names=CORE_ELEMENTS, step: float = 0.01,
                  source: Section | None = None, load: Section | None = None) -> dict:
    """d ln f0 / d ln p of the section under test, by central differences.
    Source and load stay as they are, the section itself by default."""
    source = source or section
    load = load or section
    result = {}
    for name in names:
        up = f0_of(section.scaled(name, 1 + step), source, load)
        down = f0_of(section.scaled(name, 1 - step), source, load)
        result[name] = np.log(up / down) / np.log((1 + step) / (1 - step))
    return result


def budget_term(nominal: Section, plus: Section, minus: Section,
                names=CORE_ELEMENTS) -> dict:
    """Share of each element in the change of f0 between two block runs,
    as (d ln f0 / d ln p) times the element's relative change per step."""
    slopes = sensitivities(nominal, names)
    shares = {}
    for name in names:
        value = getattr(nominal, name)
        if value == 0:
            raise ValueError(f"element {name} is zero, so it has no relative change")
        change = (getattr(plus, name) - getattr(minus, name)) / (2 * value)
        shares[name] = slopes[name] * change
    return shares


def dominant(terms: dict) -> str:
    """Name of the term of largest magnitude."""
    if not terms:
        raise ValueError("no terms to compare")
    for name, value in terms.items():
        if not np.isfinite(value):
            raise ValueError(f"term {name} is not a number")
    return max(terms, key=lambda name: abs(terms[name]))


def worst(values: dict) -> tuple[str, float]:
    """Key and value of the largest value."""
    if not values:
        raise ValueError("no values to compare")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def root_sum_square(values) -> float:
    return float(np.sqrt(np.sum(np.square(list(values)))))


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
# Threshold matching constants of the kit, per device (sky130A continuous
# models, global matching parameters sw_mm_vth0_sky130_fd_pr__nfet_01v8 and
# sw_mm_vth0_sky130_fd_pr__pfet_01v8, and sw_mm_cmim for the MIM capacitor).
# The kit models no current-factor mismatch of these devices.

VT_MATCH_NFET = 3.356e-3   # V um
VT_MATCH_PFET = 5.856e-3   # V um
CAP_MATCH_MIM = 4.700e-3   # um


def sigma_vt(kind: str, width: float, length: float, fingers: int = 1) -> float:
    """Standard deviation of a device's threshold (V), sizes in um. A device
    of separate fingers averages their independent draws."""
    if width <= 0 or length <= 0 or fingers < 1:
        raise ValueError("device sizes must be positive")
    if kind == "nfet":
        # the kit scales each nfet instance's shift by its own geometry
        finger = width / fingers
        factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / finger + 0.965)
                  * (0.001 * 56 / (finger * length) + 0.999))
        return VT_MATCH_NFET * factor / np.sqrt(width * length)
    if kind == "pfet":
        return VT_MATCH_PFET / np.sqrt(width * length)
    raise ValueError(f"unknown device kind {kind}")


def sigma_mim(width: float, length: float) -> float:
    """Relative standard deviation of one MIM capacitor."""
    if width <= 0 or length <= 0:
        raise ValueError("capacitor sizes must be positive")
    return CAP_MATCH_MIM / np.sqrt(width * length)


# ------------------------------------------------------------------------------
# MIM capacitance
# ------------------------------------------------------------------------------
# sky130_fd_pr__cap_mim_m3_1 of the kit's ngspice models: each side drawn plus
# m3_dw + tol_m3, then camimc per area and cpmimc per perimeter. Values from
# $PDK_ROOT/sky130A/libs.tech/ngspice, m3_dw in sky130_fd_pr__model__r+c.model.spice,
# tol_m3 in r+c/res_*__cap_*.spice and camimc, cpmimc in r+c/res_*__cap_*__lin.spice
# (res_typical__cap_typical, res_high__cap_high, res_low__cap_low). The
# continuous models that signoff simulates give within 1% of these.

MIM_EDGE = -0.025        # um, m3_dw

MIM_CORNERS = {
    #         camimc F/um^2  cpmimc F/um   tol_m3 um
    "typ":   (2.000e-15,     0.19e-15,     0.0),
    "high":  (2.231e-15,     0.35e-15,    -0.0455),
    "low":   (1.778e-15,     0.03e-15,     0.0455),
}


def mim_capacitance(width: float, length: float, corner: str = "typ") -> float:
    """Capacitance (F) of one cap_mim_m3_1, sizes drawn in um."""
    if width <= 0 or length <= 0:
        raise ValueError("capacitor sizes must be positive")
    if corner not in MIM_CORNERS:
        raise ValueError(f"no MIM values for capacitance corner {corner!r}")
    area, perimeter, tolerance = MIM_CORNERS[corner]
    w = width + MIM_EDGE + tolerance
    l = length + MIM_EDGE + tolerance
    return area * w * l + perimeter * 2 * (w + l)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Sinks:
    """Transconductance of the NMOS sinks of one section and of the PMOS
    source into a (S)."""

    a: float
    b: float
    cancel: float
    source: float = 0.0


def source_densities(section: Section, sinks: Sinks, temp_c: float,
                     gamma_n: float = GAMMA_NFET, gamma_p: float = GAMMA_PFET) -> dict:
    """Drain current noise (A^2/Hz) into ports a, b and out: MF, the a sink
    and the source into a, MP and the b sink, the copy and the cancel sink,
    each 4kT gamma gm."""
    four_kt = 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS)
    return {
        "a": four_kt * (gamma_n * (section.gm_f + sinks.a) + gamma_p * sinks.source),
        "b": four_kt * (gamma_p * section.gm_p + gamma_n * sinks.b),
        "out": four_kt * (gamma_p * section.gm_c + gamma_n * sinks.cancel),
    }


def chain_noise(chain: Chain, index: int, sinks: Sinks, temp_c: float, freq,
                gamma_n: float = GAMMA_NFET, gamma_p: float = GAMMA_PFET) -> np.ndarray:
    """Noise density (A/sqrt(Hz)) of the current out of one section's out
    port, from the sources of every section in the chain. The last section's
    out port sits on a held node, so its own sources there are left out."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    total = np.zeros(freq.size)
    for position, section in enumerate(chain.sections):
        densities = source_densities(section, sinks, temp_c, gamma_n, gamma_p)
        for port, node in zip(("a", "b", "out"), chain.ports(position)):
            if node is None:
                continue
            # a current delivered by the measured out port is part of the output
            direct = 1.0 if (port == "out" and position == index) else 0.0
            transfer = chain.output(freq, node, index) + direct
            total += np.abs(transfer) ** 2 * densities[port]
    return np.sqrt(total)


def output_noise(fixture: Fixture, sinks: Sinks, temp_c: float, freq,
                 gamma_n: float = GAMMA_NFET, gamma_p: float = GAMMA_PFET) -> np.ndarray:
    """Output current noise density (A/sqrt(Hz)) of the strip, from the
    sources of all three sections."""
    return chain_noise(fixture.chain, 1, sinks, temp_c, freq, gamma_n, gamma_p)


def channel_noise(channel: Channel, sinks: Sinks, temp_c: float, freq,
                  gamma_n: float = GAMMA_NFET, gamma_p: float = GAMMA_PFET) -> np.ndarray:
    """Output current noise density (A/sqrt(Hz)) of the channel, from the
    sources of all four sections. The balance capacitor is noiseless."""
    return chain_noise(channel.chain, 2, sinks, temp_c, freq, gamma_n, gamma_p)


def band_noise(freq, density, low: float, high: float, points: int = 4001) -> float:
    """rms of a noise density (per sqrt(Hz)) integrated from low to high."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise ValueError("noise density needs frequencies of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise density holds a value that is not a number")
    if not freq[0] <= low < high <= freq[-1]:
        raise ValueError("band lies outside the noise sweep")
    grid = np.linspace(low, high, points)
    power = np.interp(np.log(grid), np.log(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))
