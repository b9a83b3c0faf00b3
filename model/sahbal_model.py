# ==============================================================================
# sahbal_model.py    behavioural model of the balun and its calibration
# ==============================================================================
# Every parameter comes from a block simulation at the corner in question,
# which model/bench.py runs and names beside each reader. Nothing here is
# fitted by hand.

import bisect
import json
import math
from dataclasses import asdict, dataclass, field

CODES = range(32)
BITS = 5
RESET_CODE = 12
DRAWS = 500
DRAW_SEED = 7


class ModelError(Exception):
    pass


def db20(value):
    magnitude = abs(value)
    if not magnitude > 0 or math.isinf(magnitude):
        raise ModelError(f"no decibels of {value}")
    return 20 * math.log10(magnitude)


# ------------------------------------------------------------------------------
# Signal path
# ------------------------------------------------------------------------------
# M2 drives its current into OUTN, whose impedance is its tank, M2's drain
# and the detector load in parallel with the trim array, a shunt admittance
# from OUTN to ground. Moving the code changes only that admittance, so OUTN
# follows the law 1/(Y0 + Y(code)) and the trim's extra current reaches every
# other node through its transimpedance from OUTN: OUTP through the shared
# node VX, and the input through M1. Everything is per volt of the 50 ohm
# source's EMF, so the input pin is a node like the others.

NODES = ("outp", "outn", "vx", "rfin")
OUTN = NODES.index("outn")


@dataclass
class Branches:
    """One frequency's node voltages and OUTN's transimpedances at the reset code (model_core.sp)."""
    frequency:    float
    voltages:     list      # V per volt of EMF at each node
    from_outn:    list      # ohm, each node for a unit current into OUTN

    @property
    def outn_current(self):
        """M2's current into OUTN with OUTN held at ground, per volt of EMF."""
        return self.voltages[OUTN] / self.from_outn[OUTN]


@dataclass
class TrimArray:
    """The array's conductance and capacitance per code at one frequency (blocks/trim.sp)."""
    frequency:    float
    conductance:  list      # S, by code
    capacitance:  list      # F, by code

    def admittance(self, code, step_scale=1.0):
        """Y(code), with the step about the reset code scaled by step_scale for a mismatch draw."""
        omega = 2 * math.pi * self.frequency

        def bare(value):
            return self.conductance[value] + 1j * omega * self.capacitance[value]

        return bare(RESET_CODE) + step_scale * (bare(code) - bare(RESET_CODE))


def branch_parameters(frequency, voltages, from_outn):
    if len(voltages) != len(NODES) or len(from_outn) != len(NODES):
        raise ModelError(f"the model needs {len(NODES)} nodes at {frequency:g} Hz")
    if abs(from_outn[OUTN]) == 0:
        raise ModelError(f"OUTN's impedance at {frequency:g} Hz is zero")
    return Branches(frequency=frequency, voltages=list(voltages), from_outn=list(from_outn))


def outn_voltage(branches, trim, code, step_scale=1.0):
    """M2's current times OUTN's impedance with the trim at the code."""
    own = 1 / branches.from_outn[OUTN] - trim.admittance(RESET_CODE)
    return branches.outn_current / (own + trim.admittance(code, step_scale))


def node_voltages(branches, trim, code, step_scale=1.0):
    """Each node at a code: its reset-code voltage less the trim's extra current through its transimpedance."""
    outn = outn_voltage(branches, trim, code, step_scale)
    extra = (trim.admittance(code, step_scale) - trim.admittance(RESET_CODE)) * outn
    return [voltage - impedance * extra for voltage, impedance in zip(branches.voltages, branches.from_outn)]


def tank_voltages(branches, trim, code, step_scale=1.0):
    """OUTP and OUTN against VX, as the balance is taken."""
    outp, outn, vx, _ = node_voltages(branches, trim, code, step_scale)
    return outp - vx, outn - vx


def differential_gain_db(branches, trim, code):
    """Differential voltage gain from the input pin."""
    outp, outn, _, rfin = node_voltages(branches, trim, code)
    return db20((outp - outn) / rfin)


def balance_db(branches, trim, code, step_scale=1.0):
    """OUTP's tank voltage over OUTN's, in dB: positive when OUTN is the weaker."""
    outp, outn = tank_voltages(branches, trim, code, step_scale)
    return db20(outp) - db20(outn)


def node_balance_db(branches, trim, code, step_scale=1.0):
    """OUTP's amplitude over OUTN's against ground, as the detectors see them."""
    outp, outn, _, _ = node_voltages(branches, trim, code, step_scale)
    return db20(outp) - db20(outn)


def outn_law(branches, trim):
    """G0 and k of OUTN ∝ 1/(G0 + k code): OUTN's own conductance and the trim's step.

    G0 is returned in steps, as the controller's table takes it (21 there)."""
    n = len(trim.conductance)
    mean_code = (n - 1) / 2
    mean_g = sum(trim.conductance) / n
    k = sum((code - mean_code) * (g - mean_g) for code, g in enumerate(trim.conductance)) / \
        sum((code - mean_code) ** 2 for code in range(n))
    if not k > 0:
        raise ModelError(f"the trim conductance does not rise with the code (k = {k:g} S)")
    own = (1 / branches.from_outn[OUTN] - trim.admittance(RESET_CODE)).real
    return (own + mean_g - k * mean_code) / k, k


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
    """Five trial bits from the top; decide(code) says whether to keep the trial."""
    code = 0
    for position in reversed(range(BITS)):
        trial = code | (1 << position)
        if decide(trial):
            code = trial
    return code


def law_mean(first, second):
    """The code whose 21 + code lies nearest the geometric mean of 21.5 + each pass, ties low.

    Each pass stops half a step below its crossing on average, hence the half step added. The
    integer comparison of rtl/sahbal_cal.sv: the count of codes whose (43 + 2 code)^2 the product
    (43 + 2 first)(43 + 2 second) exceeds."""
    for code in (first, second):
        if code not in CODES:
            raise ModelError(f"pass code {code} out of range")
    product = (43 + 2 * first) * (43 + 2 * second)
    return sum(1 for code in range(31) if product > (43 + 2 * code) ** 2)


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
class Circuit:
    """What the calibration needs at one corner and frequency (4 GHz, the tone's)."""
    branches:         Branches
    trim:             TrimArray
    detector:         Detector
    outp_amplitude:   float     # V peak of the tone at OUTP (model_tone.sp)
    tone_shift_db:    float     # tank balance of the tone less the small-signal one, detectors off
    search_shift_db:  float     # node balance of the tone with the detectors on less the small-signal one off


def search_balance_db(circuit, code, draw):
    """The balance that the detectors see during the passes: the outputs' amplitudes against ground."""
    return (node_balance_db(circuit.branches, circuit.trim, code, draw.step_scale) + draw.balance_offset_db
            + circuit.search_shift_db)


def decisions(circuit, draw):
    """The comparator's answer at every code in each pass: OUTP on A, then OUTN on A."""
    outp = circuit.outp_amplitude

    def outn(code):
        return outp / 10 ** (search_balance_db(circuit, code, draw) / 20)

    first = [comparator(circuit.detector, outp, outn(code), draw.offset_v) for code in CODES]
    second = [comparator(circuit.detector, outn(code), outp, draw.offset_v) for code in CODES]
    return first, second


def calibrate(circuit, draw):
    """Both passes, the mean in the detector's law and the balance left at the final code."""
    answers_first, answers_second = decisions(circuit, draw)
    first = search(lambda code: not answers_first[code])
    second = search(lambda code: answers_second[code])
    code = law_mean(first, second)

    def after(value):
        return balance_db(circuit.branches, circuit.trim, value, draw.step_scale) + draw.balance_offset_db

    return Calibration(first=first, second=second, code=code,
                       untrimmed_db=after(RESET_CODE),
                       trimmed_db=after(code),
                       tone_trimmed_db=after(code) + circuit.tone_shift_db,
                       clipped=sum(value in (0, 31) for value in (first, second)))


def imbalance_after_trim(result):
    """What the cal bench judges: the worse of the small-signal and the tone imbalance."""
    return max(abs(result.trimmed_db), abs(result.tone_trimmed_db))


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
# Parameter files
# ------------------------------------------------------------------------------
# model/bench.py writes one for each corner it runs; complex numbers are kept
# as [real, imaginary].

def to_json(circuit, spread, corner):
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        raise TypeError(f"{type(value).__name__} in the model's parameters")

    return json.dumps({"generated": "by model/bench.py from the block runs at this corner; do not edit",
                       "corner": corner, "circuit": asdict(circuit), "spread": asdict(spread)},
                      default=plain, indent=1)


def from_json(text):
    """Circuit, spread and corner from a parameter file; a missing or mistyped field fails."""
    try:
        data = json.loads(text)
        fields = data["circuit"]
        branch = fields["branches"]
        circuit = Circuit(branches=branch_parameters(float(branch["frequency"]),
                                                     [complex(*value) for value in branch["voltages"]],
                                                     [complex(*value) for value in branch["from_outn"]]),
                          trim=TrimArray(**fields["trim"]),
                          detector=Detector(**fields["detector"]),
                          outp_amplitude=float(fields["outp_amplitude"]),
                          tone_shift_db=float(fields["tone_shift_db"]),
                          search_shift_db=float(fields["search_shift_db"]))
        spread = Spread(**{name: float(value) for name, value in data["spread"].items()})
        corner = str(data["corner"])
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"unreadable model parameters: {error!r}") from None
    if len(circuit.trim.conductance) != 32 or len(circuit.trim.capacitance) != 32:
        raise ModelError("the trim array needs 32 codes")
    return circuit, spread, corner
