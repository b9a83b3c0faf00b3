# ==============================================================================
# sahbal_model.py    behavioural model of the balun and its calibration
# ==============================================================================
# Every parameter comes from a block run at the corner in question, which
# model/bench.py names beside each reader. Nothing here is fitted.

import bisect
import json
import math
from dataclasses import asdict, dataclass, field

BITS = 6
CODES = range(1 << BITS)
FINE_BITS = 1
ARRAY_CODES = range(1 << (BITS - FINE_BITS))
RESET_CODE = 24
LAW_G0 = 42
DRAWS = 500
DRAW_SEED = 7
SOURCE_OHM = 50.0
COIL_Q = 10.0
COIL_Q_HZ = 4.0e9
BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


class ModelError(Exception):
    pass


def db20(value):
    magnitude = abs(value)
    if not magnitude > 0 or math.isinf(magnitude) or math.isnan(magnitude):
        raise ModelError(f"no decibels of {value}")
    return 20 * math.log10(magnitude)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Capacitances follow ngspice's sign convention for a MOS: the current into
# terminal i is jw (cii vi - sum of cij vj), with cij = -dQi/dVj. The
# intrinsic terms leave out the overlaps (cgsol, cgdol) and the junctions
# (cjs, cjd), which the op gives apart.

@dataclass
class Mos:
    """One device's operating point, all fingers together."""
    gm:     float
    gmb:    float
    gds:    float
    cdd:    float
    cdg:    float
    cds:    float
    csd:    float
    csg:    float
    css:    float
    cgg:    float
    cgd:    float
    cgs:    float
    cgsol:  float
    cgdol:  float
    cjs:    float
    cjd:    float
    sid:    float      # white drain current noise, A^2/Hz


@dataclass
class Parameters:
    """The corner's devices and passives, the same at every frequency."""
    m1:           Mos
    m2:           Mos
    l1:           float    # H, coils with series loss of Q 10 at 4 GHz
    l2:           float
    l3:           float
    r1:           float    # ohm, small-signal resistance at the operating point
    rb:           float
    c_dc:         float    # F, RFIN to SRC
    c_c:          float    # SRC to G2, Cc and the wiring beside it
    c_src_outp:   float    # wiring across M1
    c_gate_src:   float    # wiring from M1's gate
    c_gate_outp:  float
    c_g2_outn:    float    # wiring beside M2's Cgd
    c_rfin:       float    # each node to AC ground: pad, plates, wiring, mixer, decap
    c_src:        float
    c_g2:         float
    c_outp:       float
    c_outn:       float
    c_vx:         float
    c_gate:       float    # M1's gate to its rail, the 4 pF among it
    temperature:  float    # K


@dataclass
class Band:
    """What changes with frequency: the trim array, its fine unit and the detector path's load."""
    frequency:        float
    trim_g:           list     # S, array alone by array code
    trim_c:           list     # F
    fine_g:           list     # S, fine unit off and on
    fine_c:           list
    detector_g:       dict     # S, state -> [OUTP, OUTN]
    detector_c:       dict     # F

    def omega(self):
        return 2 * math.pi * self.frequency


DETECTOR_STATES = ("off", "pass1", "pass2")


def coil_resistance(inductance):
    return 2 * math.pi * COIL_Q_HZ * inductance / COIL_Q


def coil_impedance(inductance, omega):
    return 1j * omega * inductance + coil_resistance(inductance)


def trim_admittance(band, code, step_scale=1.0):
    """The array at code >> 1 and the fine unit at code & 1; a mismatch draw scales the step about the reset code."""
    if code not in CODES:
        raise ModelError(f"trim code {code} out of range")
    omega = band.omega()

    def bare(value):
        array, fine = value >> FINE_BITS, value & ((1 << FINE_BITS) - 1)
        return (band.trim_g[array] + 1j * omega * band.trim_c[array]
                + band.fine_g[fine] + 1j * omega * band.fine_c[fine])

    return bare(RESET_CODE) + step_scale * (bare(code) - bare(RESET_CODE))


def detector_admittance(band, state):
    if state not in DETECTOR_STATES:
        raise ModelError(f"detector state {state}")
    omega = band.omega()
    return [band.detector_g[state][side] + 1j * omega * band.detector_c[state][side] for side in (0, 1)]


# ------------------------------------------------------------------------------
# Balun equations
# ------------------------------------------------------------------------------
# Nodes: RFIN (the pin), SRC (M1's source), G2 (M2's gate), OUTP, OUTN and
# VX, with M1's gate folded into M1. M1's bulk, M2's bias through Rb and both
# rails are AC ground.
# Injected currents are the noise sources, zero for the signal.

def m1_terminals(m1, omega):
    """M1's admittances with the bulk at ground: Y[i][j] is the current into terminal i per volt at j."""
    return {
        "d": {"d": m1.gds + 1j * omega * (m1.cdd + m1.cgdol + m1.cjd),
              "g": m1.gm - 1j * omega * (m1.cdg + m1.cgdol),
              "s": -(m1.gm + m1.gmb + m1.gds) - 1j * omega * m1.cds},
        "g": {"d": -1j * omega * (m1.cgd + m1.cgdol),
              "g": 1j * omega * (m1.cgg + m1.cgsol + m1.cgdol),
              "s": -1j * omega * (m1.cgs + m1.cgsol)},
        "s": {"d": -m1.gds - 1j * omega * m1.csd,
              "g": -m1.gm - 1j * omega * (m1.csg + m1.cgsol),
              "s": m1.gm + m1.gmb + m1.gds + 1j * omega * (m1.css + m1.cgsol + m1.cjs)},
    }


def m1_two_port(p, omega):
    """M1 between SRC and OUTP, its gate held only by the 4 pF and the wiring around it.

    The gate follows SRC and OUTP through M1's Cgs and Cgd and the wiring beside them, which
    takes part of vgs away: the gate node is eliminated into the other two."""
    y = m1_terminals(p.m1, omega)
    for side, wiring in (("s", p.c_gate_src), ("d", p.c_gate_outp)):
        y[side][side] += 1j * omega * wiring
        y["g"]["g"] += 1j * omega * wiring
        y["g"][side] -= 1j * omega * wiring
        y[side]["g"] -= 1j * omega * wiring
    y["g"]["g"] += 1j * omega * p.c_gate
    return {i: {j: y[i][j] - y[i]["g"] * y["g"][j] / y["g"]["g"] for j in ("s", "d")} for i in ("s", "d")}


def m1_source_admittance(p, omega):
    """Current into M1's source per volt there: gm + gmb + gds and its capacitances, less the gate's share."""
    return m1_two_port(p, omega)["s"]["s"]


def m1_drain_feedback(p, omega):
    """Current out of M1's source per volt at its drain: gds and the transcapacitances."""
    return -m1_two_port(p, omega)["s"]["d"]


def m1_transadmittance(p, omega):
    """M1's current into OUTP per volt at its source, drain at ground."""
    return -m1_two_port(p, omega)["d"]["s"]


def m1_drain_admittance(p, omega):
    return m1_two_port(p, omega)["d"]["d"]


def m2_transadmittance(m2, omega):
    """M2's current out of OUTN per volt at its gate, with the drain's transcapacitance and overlap."""
    return m2.gm - 1j * omega * (m2.cdg + m2.cgdol)


def m2_drain_admittance(m2, omega):
    return m2.gds + 1j * omega * (m2.cdd + m2.cgdol + m2.cjd)


def m2_gate_admittance(m2, omega):
    return 1j * omega * (m2.cgg + m2.cgsol + m2.cgdol)


def m2_miller(m2, omega):
    """Current out of G2 per volt at OUTN: M2's Cgd."""
    return 1j * omega * (m2.cgd + m2.cgdol)


def cc_divider(p, omega):
    """G2 per volt at SRC with OUTN at ground, and G2 per volt at OUTN: Cc against Rb, M2's gate and G2's wiring."""
    coupling = 1j * omega * p.c_c
    total = coupling + 1 / p.rb + 1j * omega * (p.c_g2 + p.c_g2_outn) + m2_gate_admittance(p.m2, omega)
    miller = m2_miller(p.m2, omega) + 1j * omega * p.c_g2_outn
    return coupling / total, miller / total, 1 / total


def tank1_branch(p, omega):
    """Admittance from OUTP to VX: L1 with its loss, and R1."""
    return 1 / coil_impedance(p.l1, omega) + 1 / p.r1


def tank2_branch(p, omega):
    """Admittance from VX to OUTN: L2 with its loss."""
    return 1 / coil_impedance(p.l2, omega)


def outp_shunt(p, band, state):
    """OUTP to ground: the node's capacitance, M1's drain, the wiring across M1 and the detector path."""
    omega = band.omega()
    return (m1_drain_admittance(p, omega) + 1j * omega * (p.c_outp + p.c_src_outp)
            + detector_admittance(band, state)[0])


def outn_shunt(p, band, state, code, step_scale=1.0):
    """OUTN to ground: the node's capacitance, M2's drain, the trim at the code and the detector path."""
    omega = band.omega()
    return (m2_drain_admittance(p.m2, omega) + 1j * omega * (p.c_outn + p.c_g2_outn)
            + trim_admittance(band, code, step_scale) + detector_admittance(band, state)[1])


def z1(p, band, state):
    """OUTP's tank with VX held: L1 and R1 against the node's shunt."""
    return 1 / (outp_shunt(p, band, state) + tank1_branch(p, band.omega()))


def z2(p, band, state, code, step_scale=1.0):
    """OUTN's tank with VX held, with M2's gain back through its Cgd to G2."""
    omega = band.omega()
    _, miller, _ = cc_divider(p, omega)
    outn_from_gate = m2_transadmittance(p.m2, omega) - 1j * omega * p.c_g2_outn
    return 1 / (outn_shunt(p, band, state, code, step_scale) + tank2_branch(p, omega) + outn_from_gate * miller)


def vx_admittance(p, omega, tank1, tank2):
    """VX to ground: the decap, and each tank's branch in series with its node's shunt."""
    a, b = tank1_branch(p, omega), tank2_branch(p, omega)
    return 1j * omega * p.c_vx + a * (1 - a * tank1) + b * (1 - b * tank2)


@dataclass
class Injection:
    """Currents injected into each node, A."""
    src:   complex = 0j
    g2:    complex = 0j
    outp:  complex = 0j
    outn:  complex = 0j
    vx:    complex = 0j


def tanks(p, band, state, code, source, injection, step_scale=1.0):
    """G2, OUTP, OUTN and VX for a voltage at SRC and injected currents.

    OUTP is M1's current into Z1, OUTN is M2's current through the Cc divider into Z2, each
    raised by VX through its branch; VX is the two tanks' currents over its admittance."""
    omega = band.omega()
    divider, miller, gate_impedance = cc_divider(p, omega)
    a, b = tank1_branch(p, omega), tank2_branch(p, omega)
    tank1, tank2 = z1(p, band, state), z2(p, band, state, code, step_scale)
    outn_from_gate = m2_transadmittance(p.m2, omega) - 1j * omega * p.c_g2_outn

    outp_current = (m1_transadmittance(p, omega) + 1j * omega * p.c_src_outp) * source + injection.outp
    outn_current = -outn_from_gate * (divider * source + gate_impedance * injection.g2) + injection.outn
    vx = ((a * tank1 * outp_current + b * tank2 * outn_current + injection.vx)
          / vx_admittance(p, omega, tank1, tank2))
    outp = tank1 * (outp_current + a * vx)
    outn = tank2 * (outn_current + b * vx)
    g2 = divider * source + miller * outn + gate_impedance * injection.g2
    return {"g2": g2, "outp": outp, "outn": outn, "vx": vx}


def src_own_admittance(p, omega):
    """SRC to ground with every other node held: L3, plates and wiring, M1's source, Cc and the wiring to OUTP."""
    return (1 / coil_impedance(p.l3, omega) + 1j * omega * (p.c_src + p.c_c + p.c_src_outp)
            + m1_source_admittance(p, omega))


def src_feedback(p, omega, nodes):
    """Current that OUTP and G2 drive back into SRC: M1's gds and transcapacitance, the wiring and Cc."""
    return ((m1_drain_feedback(p, omega) + 1j * omega * p.c_src_outp) * nodes["outp"]
            + 1j * omega * p.c_c * nodes["g2"])


def input_admittance(p, band, state, code, step_scale=1.0, unit=None):
    """The admittance at M1's source, with OUTP's and G2's answer to it (unit: the tanks per volt there)."""
    unit = unit or tanks(p, band, state, code, 1.0, Injection(), step_scale)
    return src_own_admittance(p, band.omega()) - src_feedback(p, band.omega(), unit)


def input_network(p, omega):
    """The 50 ohm source with the pad as a Norton source at SRC through Cdc: current per volt of EMF and admittance."""
    source = 1 / SOURCE_OHM
    pad = 1j * omega * p.c_rfin
    series = 1j * omega * p.c_dc
    total = source + pad + series
    return series * source / total, series * (source + pad) / total


def pin_impedance(p, band, state, code):
    omega = band.omega()
    return 1 / (1j * omega * p.c_rfin + 1 / (1 / (1j * omega * p.c_dc) + 1 / input_admittance(p, band, state, code)))


def s11(p, band, state, code):
    impedance = pin_impedance(p, band, state, code)
    return (impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)


def solve(p, band, state, code, emf=1.0, injection=None, step_scale=1.0):
    """Every node per the EMF and the injected currents."""
    omega = band.omega()
    norton, source_admittance = input_network(p, omega)
    unit = tanks(p, band, state, code, 1.0, Injection(), step_scale)
    inner = tanks(p, band, state, code, 0.0, injection, step_scale) if injection else dict.fromkeys(unit, 0j)
    injected = injection.src if injection else 0j
    src = ((norton * emf + injected + src_feedback(p, omega, inner))
           / (input_admittance(p, band, state, code, step_scale, unit) + source_admittance))
    nodes = {name: src * unit[name] + inner[name] for name in unit}
    series = 1j * omega * p.c_dc
    nodes["src"] = src
    nodes["rfin"] = (emf / SOURCE_OHM + series * src) / (1 / SOURCE_OHM + 1j * omega * p.c_rfin + series)
    return nodes


def differential_gain_db(p, band, code, state="off"):
    """Differential voltage gain from the input pin."""
    nodes = solve(p, band, state, code)
    return db20((nodes["outp"] - nodes["outn"]) / nodes["rfin"])


def tank_balance_db(p, band, code, state="off", step_scale=1.0):
    """OUTP against VX over OUTN against VX, as the balance is judged."""
    nodes = solve(p, band, state, code, step_scale=step_scale)
    return db20(nodes["outp"] - nodes["vx"]) - db20(nodes["outn"] - nodes["vx"])


def node_balance_db(p, band, code, state, step_scale=1.0):
    """OUTP over OUTN against ground, as the detectors see them."""
    nodes = solve(p, band, state, code, step_scale=step_scale)
    return db20(nodes["outp"]) - db20(nodes["outn"])


# ------------------------------------------------------------------------------
# Conditions and noise
# ------------------------------------------------------------------------------

def tank_resistances(p, band, code, state="off"):
    """R1 and R2 as the real parts of each output's admittance to AC ground, coil loss and devices included."""
    omega = band.omega()
    outp = outp_shunt(p, band, state) + tank1_branch(p, omega)
    outn = outn_shunt(p, band, state, code) + tank2_branch(p, omega)
    return 1 / outp.real, 1 / outn.real


def conditions(p, band, code):
    """Balance wants gm1 R1 = gm2 R2, cancellation gm2 R2 = R1/Rs."""
    r1, r2 = tank_resistances(p, band, code)
    divider = abs(cc_divider(p, band.omega())[0])
    return {"gm1_r1": (p.m1.gm + p.m1.gmb) * r1,
            "gm2_r2": p.m2.gm * divider * r2,
            "r1_over_rs": r1 / SOURCE_OHM,
            "r1_ohm": r1,
            "r2_ohm": r2,
            "divider": divider}


def noise_sources(p, band, code, state="off"):
    """Each noise current as (name, injection per ampere, density in A^2/Hz)."""
    omega = band.omega()
    four_kt = 4 * BOLTZMANN * p.temperature
    detector = detector_admittance(band, state)
    sources = [
        ("m1", Injection(src=-1, outp=1), p.m1.sid),
        ("m2", Injection(outn=-1), p.m2.sid),
        ("l3", Injection(src=1), four_kt * coil_resistance(p.l3) / abs(coil_impedance(p.l3, omega)) ** 2),
        ("l1", Injection(outp=-1, vx=1), four_kt * coil_resistance(p.l1) / abs(coil_impedance(p.l1, omega)) ** 2),
        ("r1", Injection(outp=-1, vx=1), four_kt / p.r1),
        ("l2", Injection(vx=-1, outn=1), four_kt * coil_resistance(p.l2) / abs(coil_impedance(p.l2, omega)) ** 2),
        ("trim", Injection(outn=1), four_kt * trim_admittance(band, code).real),
        ("rb", Injection(g2=1), four_kt / p.rb),
        ("detector_outp", Injection(outp=1), four_kt * detector[0].real),
        ("detector_outn", Injection(outn=1), four_kt * detector[1].real),
    ]
    for name, _, density in sources:
        if not density >= 0:
            raise ModelError(f"noise density of {name} is {density}")
    return sources


def input_noise(p, band, code, state="off"):
    """Each source's noise referred to the EMF, V^2/Hz, by name."""
    signal = solve(p, band, state, code)
    gain = signal["outp"] - signal["outn"]
    shares = {}
    for name, injection, density in noise_sources(p, band, code, state):
        nodes = solve(p, band, state, code, emf=0.0, injection=injection)
        shares[name] = abs((nodes["outp"] - nodes["outn"]) / gain) ** 2 * density
    return shares


def noise_figure_db(p, band, code, state="off"):
    """Referred to a 290 K source, as benches/measure.py does."""
    total = sum(input_noise(p, band, code, state).values())
    return 10 * math.log10(1 + total / (4 * BOLTZMANN * T_REFERENCE * SOURCE_OHM))


# ------------------------------------------------------------------------------
# Detectors and comparator
# ------------------------------------------------------------------------------
# A PMOS follower's output falls as the amplitude at its input rises. The
# drop against amplitude comes from the detector deck at the corner, read
# between its points on a log amplitude scale and carried on straight beyond
# them. The comparator trips where detector A's drop exceeds B's by the
# pair's and the comparator's offset together (benches/offset.py).

@dataclass
class Detector:
    amplitudes:   list      # V peak at the LNA output, rising
    drops:        list      # V, fall of the detector output from the lowest amplitude

    def __post_init__(self):
        if len(self.amplitudes) < 2 or len(self.amplitudes) != len(self.drops):
            raise ModelError("the detector curve needs two or more points")
        if any(b <= a for a, b in zip(self.amplitudes, self.amplitudes[1:])):
            raise ModelError("the detector curve's amplitudes do not rise")
        if any(b <= a for a, b in zip(self.drops, self.drops[1:])):
            raise ModelError("the detector's output does not fall as the amplitude rises")
        self._logs = [math.log(value) for value in self.amplitudes]

    def drop(self, amplitude):
        if not amplitude > 0:
            raise ModelError(f"amplitude {amplitude} V")
        x = math.log(amplitude)
        index = min(max(bisect.bisect_left(self._logs, x), 1), len(self._logs) - 1)
        x0, x1 = self._logs[index - 1], self._logs[index]
        y0, y1 = self.drops[index - 1], self.drops[index]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    def slope_mv_per_db(self, amplitude):
        """The drop's rise for 1 dB more amplitude about amplitude."""
        half = 10 ** (0.5 / 20)
        return 1e3 * (self.drop(amplitude * half) - self.drop(amplitude / half))


def comparator(detector, amplitude_a, amplitude_b, offset_v):
    """The decision: 1 when detector A sees the larger amplitude, past the total offset."""
    return detector.drop(amplitude_a) - detector.drop(amplitude_b) > offset_v


# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------
# The same search, swap and mean as rtl/sahbal_cal.sv. A larger code loads
# OUTN more. Pass 1 has OUTP on detector A and keeps a trial bit when the
# decision is low; pass 2 has OUTN on A and keeps it when the decision is high.

# Rising clock edges from reset release to done: two in the reset synchroniser,
# the start, two a bit in each pass, the idle bit after the swap and the mean.
DONE_CYCLES = 2 + 1 + 2 * BITS + 2 + 2 * BITS + 1


def search(decide):
    """Trial bits from the top; decide(code) says whether to keep the trial."""
    code = 0
    for position in reversed(range(BITS)):
        trial = code | (1 << position)
        if decide(trial):
            code = trial
    return code


def law_mean(first, second):
    """The code nearest the geometric mean of G0 + each pass plus half a step, less G0, in half steps.

    Each pass stops half a step below its crossing on average, hence the half step added. The
    integer comparison of rtl/sahbal_cal.sv: the count of codes c whose (2 G0 + 1 + 2c)^2 lies
    below (2 G0 + 2 + 2 first)(2 G0 + 2 + 2 second). The square is odd and the product even, so
    no two tie."""
    for code in (first, second):
        if code not in CODES:
            raise ModelError(f"pass code {code} out of range")
    product = (2 * LAW_G0 + 2 + 2 * first) * (2 * LAW_G0 + 2 + 2 * second)
    return sum(1 for code in CODES[:-1] if (2 * LAW_G0 + 1 + 2 * code) ** 2 < product)


@dataclass
class Draw:
    """One mismatch sample: an offset of the untrimmed balance, a trim step scale and a detector offset."""
    balance_offset_db: float = 0.0
    step_scale:        float = 1.0
    offset_v:          float = 0.0


@dataclass
class Calibration:
    first:             int
    second:            int
    code:              int
    untrimmed_db:      float
    trimmed_db:        float
    tone_trimmed_db:   float
    clipped:           int = field(default=0)


@dataclass
class Check:
    """The transistors' AC and .noise at one code, recorded beside the parameters."""
    code:            int
    frequencies:     list
    gain_db:         list
    balance_db:      list
    nf_db:           list


@dataclass
class Circuit:
    """One corner: the balun's parameters, each frequency's loads, and what the calibration needs at the tone."""
    parameters:       Parameters
    bands:            list       # Band at each frequency, the tone's among them
    tone_hz:          float
    detector:         Detector
    outp_amplitude:   float      # V peak of the tone at OUTP at the tone run's code, detectors off
    tone_code:        int
    tone_shift_db:    float      # tank balance of the tone less the small-signal one
    search_shift_db:  float      # node balance of the tone less the small-signal one
    check:            Check = None
    _cache:           dict = field(default_factory=dict, repr=False, compare=False)

    def band(self, frequency=None):
        frequency = self.tone_hz if frequency is None else frequency
        for band in self.bands:
            if abs(band.frequency - frequency) <= 1e-6 * frequency:
                return band
        raise ModelError(f"no band at {frequency:g} Hz")


def search_amplitudes(circuit, step_scale, state):
    """OUTP's tone amplitude, its detector drop and the balance at every code in one pass's detector state."""
    key = ("search", step_scale, state)
    if key not in circuit._cache:
        p, band = circuit.parameters, circuit.band()
        reference = abs(solve(p, band, "off", circuit.tone_code)["outp"])
        found = []
        for code in CODES:
            nodes = solve(p, band, state, code, step_scale=step_scale)
            outp = circuit.outp_amplitude * abs(nodes["outp"]) / reference
            found.append((outp, circuit.detector.drop(outp),
                          db20(nodes["outp"]) - db20(nodes["outn"]) + circuit.search_shift_db))
        circuit._cache[key] = found
    return circuit._cache[key]


def trimmed_balance(circuit, step_scale):
    key = ("tank", step_scale)
    if key not in circuit._cache:
        p, band = circuit.parameters, circuit.band()
        circuit._cache[key] = [tank_balance_db(p, band, code, "off", step_scale) for code in CODES]
    return circuit._cache[key]


def decisions(circuit, draw):
    """The comparator's answer at every code in each pass: OUTP on A, then OUTN on A."""
    answers = []
    for state, outp_on_a in (("pass1", True), ("pass2", False)):
        row = []
        for outp, outp_drop, balance in search_amplitudes(circuit, draw.step_scale, state):
            outn_drop = circuit.detector.drop(outp / 10 ** ((balance + draw.balance_offset_db) / 20))
            difference = outp_drop - outn_drop if outp_on_a else outn_drop - outp_drop
            row.append(difference > draw.offset_v)
        answers.append(row)
    return answers[0], answers[1]


def calibrate(circuit, draw):
    """Both passes, the mean in the detector's law and the balance left at the final code."""
    answers_first, answers_second = decisions(circuit, draw)
    first = search(lambda code: not answers_first[code])
    second = search(lambda code: answers_second[code])
    code = law_mean(first, second)
    balance = trimmed_balance(circuit, draw.step_scale)
    return Calibration(first=first, second=second, code=code,
                       untrimmed_db=balance[RESET_CODE] + draw.balance_offset_db,
                       trimmed_db=balance[code] + draw.balance_offset_db,
                       tone_trimmed_db=balance[code] + draw.balance_offset_db + circuit.tone_shift_db,
                       clipped=sum(value in (CODES[0], CODES[-1]) for value in (first, second)))


def imbalance_after_trim(result):
    """What the cal bench judges: the worse of the small-signal and the tone imbalance."""
    return max(abs(result.trimmed_db), abs(result.tone_trimmed_db))


def balance_code(circuit):
    """The code of least tank imbalance at the tone, detectors off."""
    balance = trimmed_balance(circuit, 1.0)
    return min(CODES, key=lambda code: abs(balance[code]))


def g0_codes(circuit):
    """OUTN's own conductance, the trim at code 0 included, in codes (half steps of the array)."""
    p, band = circuit.parameters, circuit.band()
    step = (band.trim_g[-1] - band.trim_g[0]) / (len(band.trim_g) - 1) / (1 << FINE_BITS)
    if not step > 0:
        raise ModelError(f"the trim conductance does not rise with the code ({step:g} S a code)")
    omega = band.omega()
    own = outn_shunt(p, band, "off", 0) + tank2_branch(p, omega)
    return own.real / step, step


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------

def mean_sigma(values):
    if len(values) < 2:
        raise ModelError(f"{len(values)} samples, at least 2 are needed")
    if any(not math.isfinite(value) for value in values):
        raise ModelError("a sample is not a finite number")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


@dataclass
class Spread:
    """Means and sigmas of the 20-seed runs: untrimmed balance, trim span and detector offset."""
    balance_sigma_db:  float
    step_sigma:        float   # sigma of the trim span over its mean
    offset_mean_v:     float
    offset_sigma_v:    float


def spread_from_samples(balances_db, spans_db, offsets_v):
    _, balance_sigma = mean_sigma(balances_db)
    span_mean, span_sigma = mean_sigma(spans_db)
    if not span_mean > 0:
        raise ModelError(f"the trim span's mean {span_mean:g} dB is not positive")
    offset_mean, offset_sigma = mean_sigma(offsets_v)
    return Spread(balance_sigma, span_sigma / span_mean, offset_mean, offset_sigma)


def draws(spread, count, rng):
    """count independent Gaussian draws; rng is a seeded numpy Generator."""
    return [Draw(balance_offset_db=rng.normal(0.0, spread.balance_sigma_db),
                 step_scale=rng.normal(1.0, spread.step_sigma),
                 offset_v=rng.normal(spread.offset_mean_v, spread.offset_sigma_v))
            for _ in range(count)]


def yield_pct(results, limit_db):
    if not results:
        raise ModelError("no draws")
    return 100.0 * sum(imbalance_after_trim(result) <= limit_db for result in results) / len(results)


# ------------------------------------------------------------------------------
# Agreement with the transistors
# ------------------------------------------------------------------------------

def worst(differences):
    """The difference of largest magnitude, kept with its sign."""
    if not differences:
        raise ModelError("no differences to take the worst of")
    if any(not math.isfinite(value) for value in differences):
        raise ModelError("a difference is not a finite number")
    return max(differences, key=abs)


def agreement(circuit):
    """The model less the transistors at the recorded code, at each recorded frequency."""
    check = circuit.check
    if check is None:
        raise ModelError("the parameters hold no transistor check")
    p = circuit.parameters
    rows = {"gain": [], "balance": [], "nf": []}
    for frequency, gain, balance, figure in zip(check.frequencies, check.gain_db, check.balance_db, check.nf_db):
        band = circuit.band(frequency)
        rows["gain"].append(differential_gain_db(p, band, check.code) - gain)
        rows["balance"].append(tank_balance_db(p, band, check.code) - balance)
        rows["nf"].append(noise_figure_db(p, band, check.code) - figure)
    return rows


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

GENERATED = "generated by model/bench.py from the block runs at this corner; do not edit"


def to_json(circuit, spread, corner):
    fields = asdict(circuit)
    fields.pop("_cache")
    return json.dumps({"generated": GENERATED, "corner": corner, "circuit": fields, "spread": asdict(spread)},
                      indent=1)


def _floats(values, count, name):
    if not isinstance(values, list) or len(values) != count:
        raise ModelError(f"{name} needs {count} values")
    return [float(value) for value in values]


def _band(fields):
    states = set(DETECTOR_STATES)
    if set(fields["detector_g"]) != states or set(fields["detector_c"]) != states:
        raise ModelError(f"the detector load needs the states {', '.join(DETECTOR_STATES)}")
    return Band(frequency=float(fields["frequency"]),
                trim_g=_floats(fields["trim_g"], len(ARRAY_CODES), "trim_g"),
                trim_c=_floats(fields["trim_c"], len(ARRAY_CODES), "trim_c"),
                fine_g=_floats(fields["fine_g"], 1 << FINE_BITS, "fine_g"),
                fine_c=_floats(fields["fine_c"], 1 << FINE_BITS, "fine_c"),
                detector_g={state: _floats(fields["detector_g"][state], 2, "detector_g") for state in states},
                detector_c={state: _floats(fields["detector_c"][state], 2, "detector_c") for state in states})


def _number_fields(kind, fields):
    names = kind.__dataclass_fields__
    if set(fields) != set(names):
        raise ModelError(f"{kind.__name__} fields differ: {sorted(set(fields) ^ set(names))}")
    return {name: float(fields[name]) for name in names}


def from_json(text):
    """Circuit, spread and corner from a parameter file; a missing or mistyped field fails."""
    try:
        data = json.loads(text)
        fields = data["circuit"]
        given = dict(fields["parameters"])
        devices = {name: Mos(**_number_fields(Mos, given.pop(name))) for name in ("m1", "m2")}
        parameters = Parameters(**devices, **{name: float(value) for name, value in given.items()})
        check = fields.get("check")
        if check is not None:
            count = len(check["frequencies"])
            check = Check(code=int(check["code"]), frequencies=_floats(check["frequencies"], count, "frequencies"),
                          gain_db=_floats(check["gain_db"], count, "gain_db"),
                          balance_db=_floats(check["balance_db"], count, "balance_db"),
                          nf_db=_floats(check["nf_db"], count, "nf_db"))
        circuit = Circuit(parameters=parameters, bands=[_band(band) for band in fields["bands"]],
                          tone_hz=float(fields["tone_hz"]), detector=Detector(**fields["detector"]),
                          outp_amplitude=float(fields["outp_amplitude"]), tone_code=int(fields["tone_code"]),
                          tone_shift_db=float(fields["tone_shift_db"]),
                          search_shift_db=float(fields["search_shift_db"]), check=check)
        spread = Spread(**_number_fields(Spread, data["spread"]))
        corner = str(data["corner"])
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"unreadable model parameters: {error!r}") from None
    if any(not math.isfinite(value) for value in _every_number(parameters)):
        raise ModelError("a parameter is not a finite number")
    if circuit.tone_code not in CODES:
        raise ModelError(f"tone code {circuit.tone_code} out of range")
    circuit.band()
    return circuit, spread, corner


def _every_number(parameters):
    values = []
    for value in asdict(parameters).values():
        values += list(value.values()) if isinstance(value, dict) else [value]
    return values
