# ----------------------------------------------------------------------------
# nipaf_model.py  state-space model of the NIPAF filter
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline

K_BOLTZMANN = 1.380649e-23
CELSIUS = 273.15


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
@dataclass
class Unit:
    """Size-1 unit transconductor, per side, at the filter's operating point."""
    gm: float                       # bulk transconductance, S
    g_out: float                    # output conductance, loads included, S
    g_well: float                   # well input conductance, S
    c_well: float                   # well capacitance, F
    c_out: float                    # drain capacitance, F
    noise_f: np.ndarray             # Hz
    noise_i: np.ndarray             # differential output current noise, A/sqrt(Hz)

    # at 1 kHz, wells and outputs following VCM, VCN held
    vcm_supply: complex = 1.0       # VCM per volt of supply
    isup_c: complex = 0.0           # common-mode current per side per volt of supply, A/V
    g_vcn_c: complex = 0.0          # common-mode current per side per volt of VCN, A/V

    # mismatch samples, differential current
    supply_d: np.ndarray = None     # per volt of supply, A/V
    vcn_d: np.ndarray = None        # per volt of VCN, A/V
    well_cm_d: np.ndarray = None    # per volt of common mode on both wells, A/V


@dataclass
class Cmfb:
    """Common-mode feedback of one node pair, loads of that node included."""
    g_cm: float              # common-mode conductance per side, S
    f_pole: float            # Hz
    c_sense: float           # sense wells per side, F


@dataclass
class LargeSignal:
    """Net current of a size-1 unit into its output against well and output excursion."""
    dv_well: np.ndarray
    dv_out: np.ndarray
    i_out: np.ndarray        # shape (well points, output points), A

    def __post_init__(self):
        self.curve = RectBivariateSpline(self.dv_well, self.dv_out, self.i_out, kx=3, ky=3)
        self.i_zero = float(self.curve(0.0, 0.0)[0, 0])
        self.well_span = (self.dv_well[0], self.dv_well[-1])
        self.out_span = (self.dv_out[0], self.dv_out[-1])

    def current(self, dv_well, dv_out):
        return self.curve(dv_well, dv_out, grid=False) - self.i_zero


# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------
# Per side nodes, P and N of each pair. IN is driven through the source
# resistors, B2 is the output.
PAIRS = ("IN", "A1", "B1", "A2", "B2")


@dataclass(frozen=True)
class Placed:
    name: str
    size: float
    source: str              # input pair
    target: str              # output pair
    sign: int                # +1 straight, -1 inputs crossed (OUTN on INP)


def section(number, source):
    """Units of one biquad as drawn: w0 = G sqrt(2/(C_A C_B)), Q = sqrt(2 C_B/C_A)."""
    a, b = f"A{number}", f"B{number}"
    return (
        Placed(f"xbq{number}.xin",   1.047, source, a, +1),
        Placed(f"xbq{number}.xfb",   1.0,   b,      a, -1),
        Placed(f"xbq{number}.xint",  2.0,   a,      b, +1),
        Placed(f"xbq{number}.xdamp", 1.0,   b,      b, -1),
    )


UNITS = section(1, "IN") + section(2, "B1")

# CMFB of each node pair, by its kind in nipaf_cmfb (wref, wdiode)
CMFB_KIND = {"A1": "A", "B1": "B", "A2": "A", "B2": "B"}


@dataclass
class Filter:
    unit: Unit
    cmfb: dict               # "A" and "B" node kinds -> Cmfb
    capacitance: dict        # (node, node) or (node, None) for ground -> F
    r_source: float = 10e3
    temp_c: float = 27.0
    units: tuple = UNITS
    pairs: tuple = PAIRS
    cmfb_kind: dict = field(default_factory=lambda: dict(CMFB_KIND))
    output_pair: str = "B2"
    drive_bw: float = 10e3   # the driving stage follows VCM through this loop
    index: dict = field(init=False)

    def __post_init__(self):
        self.nodes = [pair + side for pair in self.pairs for side in "PN"]
        states = self.nodes + [f"X{pair}" for pair in self.cmfb_kind]
        self.index = {name: k for k, name in enumerate(states)}
        self.size = len(states)
        self.E, self.G = self.stamp()

    # ------------------------------------------------------------------------
    # Nodal equations, E dz/dt = -G z + inputs
    # ------------------------------------------------------------------------
    # z holds the node voltages per side and, for each CMFB, its sensed
    # common mode x after the VCN pole: dx/dt = w_p (v_c - x).
    def stamp(self):
        n = self.size
        E = np.zeros((n, n))
        G = np.zeros((n, n))
        k = self.index

        def capacitor(a, b, value):
            E[k[a], k[a]] += value
            if b is None:
                return
            E[k[b], k[b]] += value
            E[k[a], k[b]] -= value
            E[k[b], k[a]] -= value

        # netlist capacitors, MIM and wiring
        for (a, b), value in self.capacitance.items():
            capacitor(a, b, value)

        # source resistors to the ideal driving stage
        for side in "PN":
            G[k["IN" + side], k["IN" + side]] += 1 / self.r_source

        # units
        for unit, out, well in self.wiring():
            s = unit.size
            G[k[out], k[well]] += s * self.unit.gm
            G[k[out], k[out]] += s * self.unit.g_out
            G[k[well], k[well]] += s * self.unit.g_well
            capacitor(well, None, s * self.unit.c_well)
            capacitor(out, None, s * self.unit.c_out)

        # common-mode feedback, i = -g_cm x into each side
        for pair, kind in self.cmfb_kind.items():
            cmfb = self.cmfb[kind]
            x = k["X" + pair]
            E[x, x] = 1 / (2 * math.pi * cmfb.f_pole)
            G[x, x] = 1.0
            for side in "PN":
                node = k[pair + side]
                G[x, node] = -0.5
                G[node, x] += cmfb.g_cm
                capacitor(pair + side, None, cmfb.c_sense)
        return E, G

    def wiring(self):
        """Each unit with the output and well of each side.

        The device on the P output has its well on the N input, unless the
        unit's inputs are crossed.
        """
        for unit in self.units:
            for side in "PN":
                well_side = side if unit.sign < 0 else {"P": "N", "N": "P"}[side]
                yield unit, unit.target + side, unit.source + well_side

    def vector(self, weights):
        v = np.zeros(self.size)
        for name, weight in weights.items():
            v[self.index[name]] += weight
        return v

    # ------------------------------------------------------------------------
    # Differential and common-mode state equations
    # ------------------------------------------------------------------------
    # The circuit is symmetric, so the differential subspace (v_P = -v_N,
    # x = 0) and the common-mode one (v_P = v_N) are each invariant.
    def modes(self):
        A = -np.linalg.solve(self.E, self.G)
        n = len(self.pairs)
        to_dm = np.zeros((self.size, n))
        to_cm = np.zeros((self.size, n + len(self.cmfb_kind)))
        for j, pair in enumerate(self.pairs):
            to_dm[self.index[pair + "P"], j] = 0.5
            to_dm[self.index[pair + "N"], j] = -0.5
            to_cm[self.index[pair + "P"], j] = 1.0
            to_cm[self.index[pair + "N"], j] = 1.0
        for j, pair in enumerate(self.cmfb_kind):
            to_cm[self.index["X" + pair], n + j] = 1.0
        A_dm = np.linalg.pinv(to_dm) @ A @ to_dm
        A_cm = np.linalg.pinv(to_cm) @ A @ to_cm
        return A_dm, A_cm

    def differential_poles(self):
        """Poles of the differential equations, input node excluded."""
        A_dm, _ = self.modes()
        poles = np.linalg.eigvals(A_dm)
        return poles[np.abs(poles) < 2 * math.pi * 10e6]

    def common_mode_poles(self):
        _, A_cm = self.modes()
        return np.linalg.eigvals(A_cm)

    # ------------------------------------------------------------------------
    # Transfer functions
    # ------------------------------------------------------------------------
    def transfer(self, f, inject, read):
        """read . (jwE + G)^-1 inject at each frequency."""
        out = np.empty(len(f), dtype=complex)
        for j, freq in enumerate(np.asarray(f, dtype=float)):
            out[j] = read @ np.linalg.solve(2j * math.pi * freq * self.E + self.G, inject)
        return out

    def output(self):
        return self.vector({self.output_pair + "P": 1.0, self.output_pair + "N": -1.0})

    def transimpedance(self, f):
        """Differential output per ampere into each state, at each frequency.

        One solve of the transposed system gives the gain from every node.
        """
        return np.array([np.linalg.solve((2j * math.pi * freq * self.E + self.G).T, self.output())
                         for freq in np.asarray(f, dtype=float)])

    def pair_transimpedance(self, z, pair):
        """The same for a differential current into a pair, +1/2 into P and -1/2 into N."""
        return (z[..., self.index[pair + "P"]] - z[..., self.index[pair + "N"]]) / 2

    def response(self, f):
        """Differential output over a differential source voltage."""
        drive = self.vector({"INP": 0.5 / self.r_source, "INN": -0.5 / self.r_source})
        return self.transfer(f, drive, self.output())

    def noise_density(self, f):
        """Differential output noise, V/sqrt(Hz)."""
        f = np.asarray(f, dtype=float)
        z = np.abs(self.transimpedance(f)) ** 2
        k = self.index
        power = np.zeros(len(f))

        # source resistors, 4kT/R per side
        kt4 = 4 * K_BOLTZMANN * (self.temp_c + CELSIUS)
        for side in "PN":
            power += kt4 / self.r_source * z[:, k["IN" + side]]

        # units, half of the differential density on each side
        # log-log interpolation of the unit bench's density
        density = np.exp(np.interp(np.log(f), np.log(self.unit.noise_f), np.log(self.unit.noise_i)))
        for unit in self.units:
            for side in "PN":
                power += unit.size * density ** 2 / 2 * z[:, k[unit.target + side]]
        return np.sqrt(power)

    def supply(self, f=1e3):
        """Common-mode response to 1 V of supply, and each node pair's VCN ripple.

        Each unit's currents are taken about an operating point that follows
        VCM, as the unit bench measures them. The well and sense-well
        capacitances lie between the well and the gate and source, which
        follow the supply, so they take the supply as their far side.
        """
        u = self.unit
        w = 2 * math.pi * f
        a = u.vcm_supply
        b = np.zeros(self.size, dtype=complex)
        k = self.index

        # driving stage following VCM
        for side in "PN":
            b[k["IN" + side]] += a / (1 + 1j * f / self.drive_bw) / self.r_source

        # units, VCN held
        for unit, out, well in self.wiring():
            b[k[out]] += unit.size * (u.isup_c + (u.gm + u.g_out) * a)
            b[k[well]] += unit.size * (u.g_well * a + 1j * w * u.c_well)

        # CMFB against VCM
        for pair, kind in self.cmfb_kind.items():
            b[k["X" + pair]] -= a
            for side in "PN":
                b[k[pair + side]] += 1j * w * self.cmfb[kind].c_sense

        z = np.linalg.solve(1j * w * self.E + self.G, b)

        # the loads carry the CMFB's current, so VCN moves by it over their gain
        vcn = {}
        for pair, kind in self.cmfb_kind.items():
            loads = sum(unit.size for unit in self.units if unit.target == pair)
            vcn[pair] = -self.cmfb[kind].g_cm * z[k["X" + pair]] / (loads * u.g_vcn_c)
        return z, vcn

    def supply_rms(self, f=1e3):
        """RMS differential output per volt of supply over mismatch."""
        # Each unit's mismatch is its own, with a variance in proportion to its
        # size (Pelgrom, the area scales with the size). Its differential
        # current is the held-VCN part, the load mismatch times its node's
        # VCN ripple and the pair mismatch times its wells' common-mode error
        # against VCM, sample by sample.
        nodes, vcn = self.supply(f)
        k = self.index
        z = self.transimpedance([f])[0]
        variance = 0.0
        for unit in self.units:
            error = (nodes[k[unit.source + "P"]] + nodes[k[unit.source + "N"]]) / 2 - self.unit.vcm_supply
            current = (self.unit.supply_d + self.unit.vcn_d * vcn[unit.target]
                       + self.unit.well_cm_d * error)
            variance += (unit.size * np.mean(np.abs(current) ** 2)
                         * abs(self.pair_transimpedance(z, unit.target)) ** 2)
        return math.sqrt(variance)

    def offset_rms(self, unit_offset_rms, f=1e-3):
        """RMS differential output offset from each unit's offset current."""
        z = self.transimpedance([f])[0]
        variance = sum(unit.size * unit_offset_rms ** 2
                       * abs(self.pair_transimpedance(z, unit.target)) ** 2
                       for unit in self.units)
        return math.sqrt(variance)

    # ------------------------------------------------------------------------
    # Large signal
    # ------------------------------------------------------------------------
    def tone(self, large, amplitude, f0=1e3, periods=4, samples_per_period=256):
        """Output of a differential sine of peak amplitude at the source.

        Each unit's linear current is replaced by its swept characteristic.
        The input nodes follow the source (the source pole is above 50 MHz),
        and each CMFB acts without its pole, whose 3 dB point lies above
        200 kHz, far beyond the tenth harmonic of the tone.
        """
        k = self.index
        inner = [name for name in self.nodes if not name.startswith("IN")]
        pos = {name: j for j, name in enumerate(inner)}
        E = self.E[np.ix_([k[n] for n in inner], [k[n] for n in inner])]

        # linear part: well loads and CMFB, no unit transconductance
        linear = np.zeros((len(inner), len(inner)))
        for unit, _, well in self.wiring():
            if well in pos:
                linear[pos[well], pos[well]] += unit.size * self.unit.g_well
        for pair, kind in self.cmfb_kind.items():
            g = self.cmfb[kind].g_cm
            for a in "PN":
                for b in "PN":
                    linear[pos[pair + a], pos[pair + b]] += g / 2
        inverse = np.linalg.inv(E)
        w = 2 * math.pi * f0

        wiring = [(pos[out], well, unit.size) for unit, out, well in self.wiring()]
        outs = np.array([o for o, _, _ in wiring])
        sizes = np.array([s for _, _, s in wiring])

        def rates(t, v):
            source = {"INP": 0.5 * amplitude * math.sin(w * t),
                      "INN": -0.5 * amplitude * math.sin(w * t)}
            wells = np.array([source[name] if name in source else v[pos[name]]
                              for _, name, _ in wiring])
            current = -linear @ v
            np.add.at(current, outs, sizes * large.current(wells, v[outs]))
            return inverse @ current

        span = periods / f0
        t = np.linspace(0, span, periods * samples_per_period + 1)
        solution = solve_ivp(rates, (0, span), np.zeros(len(inner)), method="LSODA",
                             t_eval=t, rtol=1e-7, atol=1e-10)
        if not solution.success:
            raise RuntimeError(f"tone at {amplitude:.4g} V: {solution.message}")
        v = solution.y
        vout = v[pos[self.output_pair + "P"]] - v[pos[self.output_pair + "N"]]
        swing = {name: np.max(np.abs(v[pos[name]])) for name in inner}
        return solution.t, vout, swing


# ----------------------------------------------------------------------------
# Figures of a response
# ----------------------------------------------------------------------------
def pole_pairs(poles):
    """Natural frequency (Hz) and Q of each complex pair, lowest Q first."""
    pairs = []
    for p in poles:
        if p.imag > 0:
            w0 = abs(p)
            pairs.append((w0 / (2 * math.pi), w0 / (-2 * p.real)))
    return sorted(pairs, key=lambda pair: pair[1])
