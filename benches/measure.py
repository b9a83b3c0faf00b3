# ==============================================================================
# measure.py    figures from ngspice raw files and logs
# ==============================================================================

import cmath
import math
import re

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_raw(path):
    """Plots of an ASCII raw file as a list of (name, {vector: list})."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    plots = []
    for chunk in re.split(r"(?m)^(?=Title:)", text):
        if chunk.strip():
            plots.append(_read_plot(chunk, path))
    if not plots:
        raise MeasureError(f"{path} holds no plot")
    return plots


def _read_plot(chunk, path):
    head, separator, body = chunk.partition("\nValues:\n")
    if not separator:
        raise MeasureError(f"{path}: a plot has no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", head))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: a plot lacks its variable or point count") from None
    names = re.findall(r"(?m)^\t\d+\t([^\t\n]+)\t", head.partition("Variables:")[2])
    if len(names) != count:
        raise MeasureError(f"{path}: {count} variables announced, {len(names)} listed")
    is_complex = "complex" in fields.get("Flags", "")
    numbers = body.split()
    stride = count + 1
    if len(numbers) != points * stride:
        raise MeasureError(f"{path}: {len(numbers)} values where {points} points of {count} were announced")
    vectors = {name: [] for name in names}
    try:
        for point in range(points):
            row = numbers[point * stride:(point + 1) * stride]
            if int(row[0]) != point:
                raise MeasureError(f"{path}: point {row[0]} where {point} was expected")
            for name, word in zip(names, row[1:]):
                if is_complex:
                    real, imaginary = word.split(",")
                    vectors[name].append(complex(float(real), float(imaginary)))
                else:
                    vectors[name].append(float(word))
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable value ({error})") from None
    return fields.get("Plotname", ""), vectors


def plot(plots, prefix):
    """The last plot whose name starts with prefix."""
    found = [vectors for name, vectors in plots if name.lower().startswith(prefix.lower())]
    if not found:
        raise MeasureError(f"no plot named {prefix}")
    return found[-1]


def vector(vectors, name):
    for key, value in vectors.items():
        if key.lower() == name.lower():
            return value
    raise MeasureError(f"no vector {name}")


def printed(text, name):
    """The value that an ngspice 'print' line gives for name."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} printed values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is no number") from None


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

def db20(value):
    magnitude = abs(value)
    if magnitude <= 0 or math.isnan(magnitude):
        raise MeasureError(f"no decibels of {value}")
    return 20 * math.log10(magnitude)


def worst(values, sense):
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is not a number")
    return {"max": max, "min": min}[sense](values)


def at_frequency(frequencies, values, frequency):
    for index, point in enumerate(frequencies):
        if abs(point - frequency) <= 1e-6 * frequency:
            return values[index]
    raise MeasureError(f"no point at {frequency:g} Hz")


def noise_figure_db(input_density, source_ohms=50.0):
    """Noise figure referred to a 290 K source, from the DUT's noise referred to a noiseless source."""
    if input_density < 0 or math.isnan(input_density):
        raise MeasureError(f"input noise density {input_density}")
    return 10 * math.log10(1 + input_density ** 2 / (4 * BOLTZMANN * T_REFERENCE * source_ohms))


def device_totals(vectors):
    """Each device's whole output noise density; ngspice also lists each device's parts as NAME_part."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name[len("onoise_"):]: vectors[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


def noise_shares(totals, index, groups, total):
    """F - 1 of each group of devices at one point, over the output noise that a 290 K source gives.

    total is that source's output noise power density. Each device goes to the first group whose
    pattern matches its name, or to 'other'."""
    shares = {name: 0.0 for name in [*groups, "other"]}
    for device, densities in totals.items():
        group = next((name for name, pattern in groups.items() if re.search(pattern, device)), "other")
        shares[group] += densities[index] ** 2 / total
    return shares


# ------------------------------------------------------------------------------
# Transient figures
# ------------------------------------------------------------------------------

def window(times, values, start, stop):
    if not times or times[0] > start or times[-1] < stop:
        raise MeasureError(f"the run does not cover {start:g} to {stop:g} s")
    pairs = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(pairs) < 2:
        raise MeasureError(f"fewer than two points from {start:g} to {stop:g} s")
    return pairs


def phasor(times, values, frequency, start, stop):
    """Complex amplitude of one tone over whole periods from start, trapezoid over uneven steps."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the window holds no whole period")
    stop = start + periods / frequency
    pairs = window(times, values, start, stop)
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        total += 0.5 * (v0 * cmath.exp(-1j * omega * t0) + v1 * cmath.exp(-1j * omega * t1)) * (t1 - t0)
    return 2 * total / (stop - start)


def average(times, values, start, stop):
    pairs = window(times, values, start, stop)
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]))
    return area / (pairs[-1][0] - pairs[0][0])


def excursion(times, values, start, stop, reference, span):
    """Largest distance of the mean over each span from reference, which ignores ripple at the tone."""
    if span <= 0 or stop - start < span:
        raise MeasureError(f"no span of {span:g} s fits from {start:g} to {stop:g} s")
    count = math.floor((stop - start) / span + 1e-9)
    means = [average(times, values, start + k * span, start + (k + 1) * span) for k in range(count)]
    return max(abs(mean - reference) for mean in means)


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one sense, interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def done_cycles(times, clock, reset_n, done, level):
    """Rising clock edges from reset release up to and including the one that raises done."""
    releases = crossings(times, reset_n, level)
    finished = crossings(times, done, level)
    if not releases:
        raise MeasureError("reset is never released")
    finished = [time for time in finished if time > releases[0]]
    if not finished:
        raise MeasureError("done never rises after reset release")
    edges = [time for time in crossings(times, clock, level) if releases[0] < time <= finished[0]]
    if not edges:
        raise MeasureError("no clock edge between reset release and done")
    return len(edges)


def settle_time(times, values, final, tolerance, start):
    """Time from start until values last leave final by more than tolerance; 0 if they never do after start."""
    if not times or times[-1] <= start:
        raise MeasureError(f"the run ends before {start:g} s")
    last = start
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > tolerance:
            last = time
    if last >= times[-1]:
        raise MeasureError("the signal has not settled by the end of the run")
    return last - start


def run(main):
    """Run a bench script's main; a failed measurement or a missing setting prints an error and exits 1."""
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"Error: {error}")
        raise SystemExit(1) from None
