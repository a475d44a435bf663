"""Measurements on converter waveforms"""

import math
import re

import numpy as np

LATENCY_CYCLES = 23
CODE_BITS = 10


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Return a dict of columns from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numeric") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has {data.shape} values for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs two or more points and equal lengths")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, value))


def output_codes(time, bits, dvalid, vdd):
    """Codes read in the middle of each DVALID pulse; bits are listed LSB first."""
    if len(bits) != CODE_BITS:
        raise MeasureError(f"expected {CODE_BITS} output bits, got {len(bits)}")
    rises = crossings(time, dvalid, vdd / 2, 1)
    falls = crossings(time, dvalid, vdd / 2, -1)
    codes = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        middle = 0.5 * (rise + later[0])
        code = 0
        for weight, bit in enumerate(bits):
            level = value_at(time, bit, middle)
            if abs(level - vdd / 2) < 0.25 * vdd:
                raise MeasureError(f"bit {weight} is undecided ({level:.3f} V) at {middle:.4g} s")
            code |= (level > vdd / 2) << weight
        codes.append((float(rise), code))
    return codes


def ideal_code(vdiff, vrefp, vrefn):
    """Code of an ideal 10-bit converter with 2 (VREFP - VREFN) differential full scale."""
    if vrefp <= vrefn:
        raise MeasureError("VREFP must lie above VREFN")
    lsb = 2 * (vrefp - vrefn) / 2**CODE_BITS
    code = 2 ** (CODE_BITS - 1) + math.floor(vdiff / lsb)
    return min(max(code, 0), 2**CODE_BITS - 1)


def pair_samples(codes, sample_edges, period):
    """Match each code with the sampling edge LATENCY_CYCLES clock periods before it."""
    pairs = []
    edges = np.asarray(sample_edges, dtype=float)
    for valid_time, code in codes:
        target = valid_time - LATENCY_CYCLES * period
        if len(edges) == 0:
            raise MeasureError("no sampling edge was found")
        nearest = edges[np.argmin(np.abs(edges - target))]
        if abs(nearest - target) > 0.25 * period:
            raise MeasureError(f"no sampling edge {LATENCY_CYCLES} cycles before the code at {valid_time:.4g} s")
        pairs.append((float(nearest), code))
    return pairs


def code_errors(pairs, vdiff_at, vrefp, vrefn):
    """Signed code errors against the ideal code of the input at each sampling edge."""
    return [code - ideal_code(vdiff_at(edge), vrefp, vrefn) for edge, code in pairs]


def worst_error(errors):
    """Largest code error in magnitude."""
    if len(errors) == 0:
        raise MeasureError("no code error to judge")
    return max(abs(error) for error in errors)


def average_power(time, supplies, start, stop):
    """Mean power delivered by the sources over [start, stop], each given as (voltage, current into its + node)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for voltage, current in supplies:
        total -= np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(total, grid) / (stop - start))


def sampling_instant(time, vdiff, edges, held, earliest=-0.5e-9, latest=2.0e-9, step=1e-12):
    """Fit held = -gain * vdiff(edge - aperture) + offset over the samples of one run.

    Returns (aperture, gain, offset, rms residual). The aperture is positive when the input
    was taken before the reference edge.
    """
    edges = np.asarray(edges, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(edges) != len(held):
        raise MeasureError("each sampling edge needs one held value")
    if len(edges) < 4:
        raise MeasureError(f"{len(edges)} samples cannot fix a gain, an offset and an instant")
    if not np.all(np.isfinite(held)):
        raise MeasureError("a held value is not finite")
    if edges.min() + earliest < time[0] or edges.max() - earliest > time[-1]:
        raise MeasureError("a sampling edge lies too close to the end of the waveform")
    best = None
    for aperture in np.arange(earliest, latest + step / 2, step):
        taken = np.interp(edges - aperture, time, vdiff)
        if np.ptp(taken) == 0:
            raise MeasureError("the input did not change between samples")
        design = np.column_stack([-taken, np.ones_like(taken)])
        solution, _, _, _ = np.linalg.lstsq(design, held, rcond=None)
        residual = float(np.sqrt(np.mean((design @ solution - held) ** 2)))
        if best is None or residual < best[3]:
            best = (float(aperture), float(solution[0]), float(solution[1]), residual)
    if best[0] in (earliest, latest) or abs(best[0] - latest) < step / 2:
        raise MeasureError(f"the fitted instant {best[0] * 1e9:.3f} ns sits at the end of the search")
    if best[1] <= 0:
        raise MeasureError("the fitted sampling gain is not positive")
    return best


def log_errors(text):
    """Lines of a simulator log that report an error."""
    return [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, flags=re.I)]


def span_deviation(time, span, edges, settled):
    """Largest distance of span from its settled value at the given instants."""
    if len(edges) == 0:
        raise MeasureError("no edges to read the span at")
    readings = np.array([value_at(time, span, edge) for edge in edges])
    return float(np.max(np.abs(readings - settled)))


def edge_delays(time, before, after, level, direction):
    """Delay from each crossing of before to the next crossing of after in the same direction."""
    starts = crossings(time, before, level, direction)
    ends = crossings(time, after, level, direction)
    delays = []
    for start in starts:
        later = ends[ends >= start]
        if len(later) == 0:
            break
        delays.append(later[0] - start)
    if not delays:
        raise MeasureError("no edge passed through")
    return np.array(delays)


def terminal_pairs(netlist, cell):
    """Every pair of nodes that some MOS device of the cell spans, drain, gate, source and body."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.split("$")[0].rstrip()
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if inside and fields[0].lower() == ".ends":
            break
        if not inside or fields[0].startswith("*"):
            continue
        if fields[0] == "+" and lines:
            lines[-1] += fields[1:]
        elif fields[0].startswith("+") and lines:
            lines[-1] += [fields[0][1:]] + fields[1:]
        else:
            lines.append(fields)
    pairs = set()
    for fields in lines:
        if fields[0][0].upper() != "X" or len(fields) < 6 or "fet" not in fields[5]:
            continue
        terminals = sorted(set(node.upper() for node in fields[1:5]))
        for index, first in enumerate(terminals):
            for second in terminals[index + 1:]:
                pairs.add((first, second))
    if not pairs:
        raise MeasureError(f"{cell}: no MOS device found")
    return sorted(pairs)


def worst_pair(nodes, pairs):
    """The largest voltage between the two nodes of any pair, with the pair."""
    worst = None
    for first, second in pairs:
        if first not in nodes or second not in nodes:
            raise MeasureError(f"no waveform for {first if first not in nodes else second}")
        value = float(np.max(np.abs(np.asarray(nodes[first]) - np.asarray(nodes[second]))))
        if worst is None or value > worst[0]:
            worst = (value, first, second)
    if worst is None:
        raise MeasureError("no pair to read")
    return worst
