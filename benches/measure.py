import re

import numpy as np


# RAW FILES

def read_raw(path):
    """Read the first plot of an ngspice raw file (binary or ascii) holding real
    transient data. Returns a dict from vector name (as written, e.g. 'v(a)')
    to a numpy array, 'time' included."""
    with open(path, "rb") as stream:
        data = stream.read()

    # Header
    body = re.search(rb"^(Binary|Values):[ \t]*\r?\n", data, re.MULTILINE)
    if body is None:
        raise ValueError(f"{path}: not an ngspice raw file (no Binary: or Values: line)")
    lines = data[:body.start()].decode("latin-1").splitlines()
    split = next((i for i, line in enumerate(lines) if line.startswith("Variables:")), None)
    if split is None:
        raise ValueError(f"{path}: header has no 'Variables:' line")
    header = dict((part.strip() for part in line.split(":", 1)) for line in lines[:split] if ":" in line)
    names = []
    for line in [lines[split][len("Variables:"):]] + lines[split + 1:]:
        if line.strip():
            if len(line.split()) < 3:
                raise ValueError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(line.split()[1])
    position = body.end()

    for required in ("Flags", "No. Variables", "No. Points"):
        if required not in header:
            raise ValueError(f"{path}: header has no '{required}' line")
    if "complex" in header["Flags"].lower():
        raise ValueError(f"{path}: complex data ({header.get('Plotname', 'no plot name')}), real transient data expected")
    if "real" not in header["Flags"].lower():
        raise ValueError(f"{path}: unknown flags '{header['Flags']}'")
    count = int(header["No. Variables"])
    points = int(header["No. Points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    if names[0] != "time":
        raise ValueError(f"{path}: first vector is '{names[0]}', not time (not a transient)")

    # Binary data is little-endian double, point by point
    if body.group(1) == b"Binary":
        size = points * count * 8
        if len(data) - position < size:
            raise ValueError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
        rest = data[position + size:]
    else:
        words = data[position:].split()
        size = points * (count + 1)
        if len(words) < size:
            raise ValueError(f"{path}: truncated, {len(words) // (count + 1)} of {points} points")
        rows = np.array(words[:size], dtype=float).reshape(points, count + 1)
        numbering = np.flatnonzero(rows[:, 0] != np.arange(points))
        if numbering.size:
            point = numbering[0]
            raise ValueError(f"{path}: point {point} is numbered {rows[point, 0]:.0f}")
        values = rows[:, 1:]
        rest = b" ".join(words[size:])

    # A further plot may follow, anything else is garbage
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise ValueError(f"{path}: unexpected data after {points} points")

    table = np.asarray(values, dtype=float).reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# EDGES

def crossings(time, v, level, edge="rise", hysteresis=0.0):
    """Times at which v crosses level, linearly interpolated. A rising edge
    needs v to come from below level - hysteresis/2 and reach level +
    hysteresis/2, and is timed at the last crossing of level itself. A signal
    that starts past the level gives no edge at the start."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape or time.size < 2:
        raise ValueError("time and v must be 1-D arrays of the same length, at least 2 samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not np.all(np.isfinite(v)):
        raise ValueError("v holds NaN or infinite samples")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # Armed state, held through the hysteresis band
    state = np.full(v.size, np.nan)
    state[v >= level + hysteresis / 2] = 1.0
    state[v < level - hysteresis / 2] = 0.0
    known = np.where(np.isfinite(state), np.arange(v.size), 0)
    state = state[np.maximum.accumulate(known)]
    arrivals = np.flatnonzero((state[:-1] == 0) & (state[1:] == 1)) + 1

    # Last crossing of the level before each arrival
    candidates = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    j = candidates[np.searchsorted(candidates, arrivals) - 1]
    return time[j] + (level - v[j]) * (time[j + 1] - time[j]) / (v[j + 1] - v[j])


def diff_crossings(time, vp, vn, edge="rise", hysteresis=0.0):
    """Crossings of vp - vn through zero ('rise' is vp going above vn)."""
    return crossings(time, np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float),
                     0.0, edge, hysteresis)


def _edges(edge_times, least=2):
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise ValueError(f"need at least {least} edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase")
    return edges


# RING WAVEFORM

def ring_waveform(time, vp, vn):
    """Levels, crossing level and 20-80 % edge times of a ring node vp beside its complement vn.

    high and low are the means of vp's highest and lowest sample in each whole period between its
    rising crossings with vn; crossing is the mean level of vp where it meets vn, both edges.
    """
    time = np.asarray(time, dtype=float)
    vp = np.asarray(vp, dtype=float)
    vn = np.asarray(vn, dtype=float)
    if vp.shape != time.shape or vn.shape != time.shape:
        raise ValueError("time, vp and vn must have the same length")
    rises = diff_crossings(time, vp, vn, "rise")
    falls = diff_crossings(time, vp, vn, "fall")
    if rises.size < 3 or falls.size < 2:
        raise ValueError(f"{rises.size} rising and {falls.size} falling crossings, a few whole periods needed")
    periods = [(time >= start) & (time < stop) for start, stop in zip(rises[:-1], rises[1:])]
    high = float(np.mean([vp[inside].max() for inside in periods]))
    low = float(np.mean([vp[inside].min() for inside in periods]))
    if not high > low:
        raise ValueError("the node does not swing")
    crossing = float(np.mean(np.interp(np.concatenate([rises, falls]), time, vp)))

    # Each edge is timed from its last 20 % crossing to the next 80 % crossing
    def edge(first, second, kind):
        starts = crossings(time, vp, low + first * (high - low), kind)
        ends = crossings(time, vp, low + second * (high - low), kind)
        spans = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
        if len(spans) < 2:
            raise ValueError(f"fewer than two {kind} edges")
        return float(np.mean(spans))

    return {"high": high, "low": low, "crossing": crossing,
            "rise": edge(0.2, 0.8, "rise"), "fall": edge(0.8, 0.2, "fall")}


# FREQUENCY AND PHASE

def freq_error_ppm(edge_times, f_target, window):
    """Mean frequency of the edges from (last edge - window) to the last edge,
    as a signed error against f_target in ppm (positive = fast)."""
    edges = _edges(edge_times)
    if window <= 0:
        raise ValueError(f"window must be positive, not {window}")

    # Half an edge spacing of slack keeps the edge that sits exactly one window back
    start = edges[-1] - window - 0.5 * np.median(np.diff(edges))
    if edges[0] > start:
        raise ValueError(f"edges span {edges[-1] - edges[0]:.4g} s, shorter than the {window:.4g} s window")
    inside = edges[edges >= start]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return (frequency / f_target - 1.0) * 1e6


def phase_error(edge_times, ref_times, n, unit="s"):
    """Mean offset of the ring edges in each reference cycle from the ideal grid
    ref_i + k * (ref_{i+1} - ref_i) / n, in seconds ('s') or ring periods ('ui').
    Positive means the ring is late. One value per whole reference cycle."""
    edges = _edges(edge_times)
    refs = _edges(ref_times)
    if int(n) != n or n < 1:
        raise ValueError(f"n must be a positive integer, not {n}")
    if unit not in ("s", "ui"):
        raise ValueError(f"unit must be 's' or 'ui', not {unit!r}")

    # Offsets are wrapped around the previous cycle's mean, so an offset near
    # half a period neither splits between +0.5 and -0.5 nor jumps by a period.
    bounds = np.searchsorted(edges, refs)
    means = []
    centre = None
    for i in range(refs.size - 1):
        ui = (refs[i + 1] - refs[i]) / n
        phase = (edges[bounds[i]:bounds[i + 1]] - refs[i]) / ui
        if phase.size == 0:
            raise ValueError(f"no ring edge in reference cycle {i}")
        if centre is None:
            centre = np.angle(np.exp(2j * np.pi * phase).mean()) / (2 * np.pi)
        centre = np.mean(centre + (phase - centre + 0.5) % 1.0 - 0.5)
        means.append(centre * ui if unit == "s" else centre)
    return np.array(means)


def nearest_offsets(edge_times, instants):
    """Offset of the edge nearest each instant from that instant, in seconds (positive = edge later)."""
    edges = _edges(edge_times)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("instants must be a non-empty 1-D array of finite times")
    if instants.min() < edges[0] or instants.max() > edges[-1]:
        raise ValueError("an instant lies outside the edges")
    after = np.clip(np.searchsorted(edges, instants), 1, edges.size - 1)
    before = after - 1
    pick = np.where(edges[after] - instants < instants - edges[before], after, before)
    return edges[pick] - instants


def phase_drift_ps(per_cycle_phase, cycles=64):
    """Change of the mean phase error (seconds per reference cycle) between the
    two halves of the last `cycles` cycles, absolute, in ps."""
    phase = np.asarray(per_cycle_phase, dtype=float)
    if cycles < 2 or cycles % 2:
        raise ValueError(f"cycles must be even and at least 2, not {cycles}")
    if phase.ndim != 1 or phase.size < cycles:
        raise ValueError(f"need {cycles} cycles of phase error, got {phase.size}")
    first, second = np.split(phase[-cycles:], 2)
    return abs(second.mean() - first.mean()) * 1e12


def edge_mismatch(first, second, start, stop):
    """Largest time between an edge of either list inside [start, stop] and its partner in the other
    list, the nearest edge there. An edge without a partner within a quarter of the edge spacing fails,
    so a missing or extra edge cannot pass as a small difference."""
    lists = [_edges(first, 4), _edges(second, 4)]
    if not stop > start:
        raise ValueError(f"the window [{start:.4g}, {stop:.4g}] s is empty")
    worst = 0.0
    for edges, others in (lists, lists[::-1]):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise ValueError(f"{inside.size} edges in the window, at least 2 needed")
        after = np.clip(np.searchsorted(others, inside), 1, others.size - 1)
        offsets = np.minimum(np.abs(inside - others[after - 1]), np.abs(others[after] - inside))
        if np.any(offsets > 0.25 * np.median(np.diff(others))):
            raise ValueError(f"an edge at {inside[np.argmax(offsets)]:.6g} s has no partner in the other list")
        worst = max(worst, float(offsets.max()))
    return worst


def divider_errors(divided, refs, ratio):
    """Reference cycles at whose end the divided clock's edges, counted from the first reference edge,
    differ from ratio edges a cycle accumulated by one or more. Over k cycles an unbroken divided
    clock gives floor or ceil of k times ratio, whatever its phase."""
    refs = _edges(refs)
    divided = np.asarray(divided, dtype=float)
    if divided.ndim != 1 or not np.all(np.isfinite(divided)) or np.any(np.diff(divided) <= 0):
        raise ValueError("divided edges must be increasing finite times")
    if not ratio > 0:
        raise ValueError(f"the ratio must be positive, not {ratio}")
    counts = np.searchsorted(divided, refs[1:]) - np.searchsorted(divided, refs[0])
    expected = ratio * np.arange(1, refs.size)
    return int(np.sum(np.abs(counts - expected) >= 1 - 1e-9))


# REFERENCE SPUR

def sidebands_dbc(edge_times, f_ref, f_out):
    """Sideband level in dBc at offsets h * f_ref, h = 1 .. n/2 (n = f_out / f_ref),
    from the phase of the clock sampled at its edges. Narrowband PM: a
    sinusoidal phase of peak P gives two sidebands of P/2 each."""
    ratio = f_out / f_ref
    n = int(round(ratio))
    if n < 2 or abs(ratio - n) > 1e-9 * ratio:
        raise ValueError(f"f_out / f_ref = {ratio:.6g} is not an integer of at least 2")
    edges = _edges(edge_times)
    periods = edges.size // n
    if periods < 2:
        raise ValueError(f"{edges.size} edges span fewer than two reference periods ({n} edges each)")

    # Whole reference periods only, so every f_ref harmonic sits on a bin
    edges = edges[-periods * n:]

    # Ideal grid from the first and last period means, which a periodic phase leaves untouched
    spacing = (edges[-n:].mean() - edges[:n].mean()) / ((periods - 1) * n)
    if abs(spacing * f_out - 1.0) > 0.01:
        raise ValueError(f"edge rate {1 / spacing:.6g} Hz is not f_out = {f_out:.6g} Hz")
    k = np.arange(edges.size)
    return phase_sidebands_dbc(2 * np.pi * f_out * (edges - edges[0] - k * spacing), n)


def phase_sidebands_dbc(phi, n):
    """Sideband levels in dBc at h * f_ref, h = 1 .. n/2, of a clock phase phi in radians sampled
    at each of its edges, n edges a reference period, over whole reference periods."""
    phi = np.asarray(phi, dtype=float)
    if phi.ndim != 1 or phi.size < 2 * n or phi.size % n or not np.all(np.isfinite(phi)):
        raise ValueError(f"{phi.size} phase samples are not two or more whole periods of {n}")
    periods = phi.size // n
    peak = 2 * np.abs(np.fft.rfft(phi)) / phi.size
    harmonics = np.arange(1, n // 2 + 1)
    peak = peak[harmonics * periods]

    # The Nyquist bin has no image, and shows only the cosine part of its tone
    if n % 2 == 0:
        peak[-1] /= 2
    if not np.any(peak > 0):
        raise ValueError("edge sequence carries no phase modulation at all")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(peak / 2)


def spur_dbc(edge_times, f_ref, f_out):
    """Largest reference sideband (any multiple of f_ref up to f_out / 2) in dBc."""
    return float(worst(sidebands_dbc(edge_times, f_ref, f_out)))


def skip_tones_dbc(edge_times, f_ref, f_out, m):
    """Levels in dBc of the tones at h f_ref / m that are not multiples of f_ref, h = 1 up to
    f_out / 2, from edges over whole skip periods of m reference cycles (the last ones are kept)."""
    if int(m) != m or m < 2:
        raise ValueError(f"the skip period must be a whole number of reference cycles, not {m}")
    levels = sidebands_dbc(edge_times, f_ref / m, f_out)
    harmonics = np.arange(1, levels.size + 1)
    return levels[harmonics % m != 0]


# PULSES AND GATING
# Plain level crossings without hysteresis, since a runt must still give its edges here.

def level_crossings(time, wave, level, rising=True):
    """Interpolated times where wave passes level in one direction."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if rising:
        index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        index = np.where((wave[:-1] >= level) & (wave[1:] < level))[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def pulse_widths(time, wave, vdd, start=None):
    """Widths of complete high pulses and of the low gaps between them, with 0 for every runt."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if start is not None:
        keep = time >= start
        time, wave = time[keep], wave[keep]
    widths = []

    # RUNTS
    # An excursion past 20 % of the swing that turns back before 80 % counts as a zero-width pulse.
    # The state is taken only once the wave reaches a rail, so a window that opens on an edge adds no runt.
    low, high = 0.2 * vdd, 0.8 * vdd
    state = None
    extreme = 0.0
    for value in wave:
        if state is None:
            if value <= low or value >= high:
                state = "low" if value <= low else "high"
                extreme = value
        elif state == "low":
            if value >= high:
                state = "high"
                extreme = value
            elif value > low:
                extreme = max(extreme, value)
            elif extreme > low:
                widths.append(0.0)
                extreme = value
            else:
                extreme = value
        else:
            if value <= low:
                state = "low"
                extreme = value
            elif value < high:
                extreme = min(extreme, value)
            elif extreme < high:
                widths.append(0.0)
                extreme = value
            else:
                extreme = value

    # WHOLE PULSES
    rises = level_crossings(time, wave, vdd / 2, True)
    falls = level_crossings(time, wave, vdd / 2, False)
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            widths.append(later[0] - rise)
    for fall in falls:
        later = rises[rises > fall]
        earlier = rises[rises < fall]
        if len(later) and len(earlier):
            widths.append(later[0] - fall)
    return widths


def sample(time, clock, data, vdd, window=15e-12):
    """(edge time, level) of data at each rising clock edge, level None when data moves within window of the edge."""
    edges = level_crossings(time, clock, vdd / 2)
    moves = np.concatenate([level_crossings(time, data, vdd / 2, True), level_crossings(time, data, vdd / 2, False)])
    found = []
    for edge in edges:
        if len(moves) and np.min(np.abs(moves - edge)) < window:
            found.append((edge, None))
        else:
            found.append((edge, bool(np.interp(edge, time, data) > vdd / 2)))
    return found


def pulses(time, clock, out, vdd):
    """(edge time, pulsed) for each rising clock edge: whether out rises before the next one."""
    edges = level_crossings(time, clock, vdd / 2)
    rises = level_crossings(time, out, vdd / 2)
    return [(edge, bool(np.any((rises >= edge) & (rises < following))))
            for edge, following in zip(edges[:-1], edges[1:])]


def follow_errors(samples, outputs, latencies=range(6), start=None):
    """Clock periods from start on in which a gated output differs from the sampled enable, at the
    best fixed latency."""
    if start is not None:
        outputs = [(edge, pulsed) for edge, pulsed in outputs if edge >= start]
    if not samples or not outputs:
        raise ValueError("no clock edge to compare the gate against")
    times = np.array([edge for edge, _ in samples])
    best = None
    for latency in latencies:
        errors = 0
        for edge, pulsed in outputs:
            index = int(np.searchsorted(times, edge, side="right")) - 1 - latency
            if index < 0:
                continue
            level = samples[index][1]
            if level is not None and level != pulsed:
                errors += 1
        best = errors if best is None else min(best, errors)
    return best


# SIGN CHANGE

def zero_crossing(points, values):
    """Where a sampled function changes sign, by straight interpolation between the two samples
    nearest the change. The samples must hold exactly one change of sign."""
    order = np.argsort(points)
    x = np.asarray(points, dtype=float)[order]
    y = np.asarray(values, dtype=float)[order]
    signs = np.sign(y)
    changes = np.flatnonzero(signs[:-1] * signs[1:] <= 0)
    if changes.size != 1:
        raise ValueError(f"{changes.size} changes of sign in {list(zip(x, y))}, one expected")
    i = changes[0]
    if y[i] == y[i + 1]:
        return float(x[i])
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# WORST CASE

def worst(values, key=None, larger_is_worse=True):
    """The worst item of values by key(item) (the item itself by default).
    For a dict of figures use worst(figures.items(), key=lambda item: item[1])."""
    items = list(values)
    if not items:
        raise ValueError("no values to pick the worst from")
    figures = [float(item if key is None else key(item)) for item in items]
    if any(np.isnan(figures)):
        raise ValueError("a figure is NaN")
    pick = max if larger_is_worse else min
    return items[pick(range(len(items)), key=figures.__getitem__)]
