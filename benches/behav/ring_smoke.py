#!/usr/bin/env python3

import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import ring_model

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
OSDI = ROOT / "build" / "model" / "ring_behav.osdi"
MINUTES = 10

_FATAL = re.compile(r"(?im)^(\s*(error|fatal)\b.*|.*(aborted|timestep too small|no such command|unknown model type|"
                    r"unable to find definition|couldn't be loaded|is not a valid .* line).*)$")


class RunError(RuntimeError):
    pass


# DECKS AND RUNS

def deck_text(name, parameters):
    """The deck benches/behav/NAME with each `.param NAME=value` line set from `parameters`."""
    text = (HERE / name).read_text()
    for key, value in parameters.items():
        pattern = re.compile(rf"(?im)^\.param\s+{re.escape(key)}\s*=.*$")
        if len(pattern.findall(text)) != 1:
            raise RunError(f"{name} has no single .param line for {key}")
        text = pattern.sub(lambda _: f".param {key}={value}", text)
    return text


def deck_values(text):
    """The deck's `.param` values that are numbers, not expressions."""
    return {key: number(value) for key, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([^{\s]\S*)\s*$", text)}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise RunError(f"can't read the number {text!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def environment(folder):
    """ngspice's environment. Outside signoff a start-up file and header like its own are written."""
    env = dict(os.environ)
    env.setdefault("RING_BEHAV_OSDI", str(OSDI))
    if not Path(env["RING_BEHAV_OSDI"]).is_file():
        raise RunError(f"{env['RING_BEHAV_OSDI']} is missing (make model)")
    if "SPICE_USERINIT_DIR" in env and "SIGNOFF_HEADER" in env:
        return env
    kit = Path(env.get("PDK_ROOT", "/nonexistent")) / "asap7" / "models"
    if not (kit / "osdi" / "bsimcmg.osdi").is_file():
        raise RunError("ASAP7 models not found under PDK_ROOT")
    start = Path(folder) / "init"
    start.mkdir(parents=True, exist_ok=True)
    (start / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                      f"osdi {kit}/osdi/bsimcmg.osdi\n")
    header = Path(folder) / "header.sp"
    header.write_text(f".include {kit}/ngspice/7nm_TT.pm\n.option seed=1 method=trap\n.temp 25\n"
                      ".param vdd=0.7\n.param res_scale=1.0\n.param cap_scale=1.0\n")
    env["SPICE_USERINIT_DIR"] = str(start)
    env["SIGNOFF_HEADER"] = str(header)
    return env


def run(name, folder, parameters=None):
    """Run a deck in `folder`. Returns its wrdata columns by name, and its values, CPU time and step count."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(name, parameters or {})
    deck = folder / name
    deck.write_text(text)
    table = folder / (deck.stem + ".txt")
    table.unlink(missing_ok=True)
    env = environment(folder)

    returncode, cpu, late = spice.child(["ngspice", "-b", deck.name], folder, folder / (deck.stem + ".log"), MINUTES, env)
    if late:
        raise RunError(f"{name} ran past {MINUTES} minutes")
    log = (folder / (deck.stem + ".log")).read_text(errors="replace")
    found = [match[0].strip() for match in _FATAL.findall(log)]
    if returncode != 0 or found:
        raise RunError(f"{name} failed (exit {returncode}): {'; '.join(found[:3])}")

    # results
    if not table.is_file():
        raise RunError(f"{name} wrote no {table.name}")
    lines = table.read_text().strip().split("\n")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RunError(f"{table.name} is garbled: {error}") from None
    if data.shape[1] != len(names) or len(data) < 10:
        raise RunError(f"{table.name} is garbled")
    analysis = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    accepted = re.search(r"Accepted timepoints = (\d+)", log)
    if not analysis or not accepted:
        raise RunError(f"{name} printed no run statistics")
    values = deck_values(text)
    if "tstop" in values and not math.isclose(data[-1, 0], values["tstop"], rel_tol=1e-9):
        raise RunError(f"{name} stopped at {data[-1, 0]:g} s of {values['tstop']:g} s")
    return {"columns": {key: data[:, k] for k, key in enumerate(names)}, "values": values,
            "cpu": cpu, "analysis": float(analysis[1]), "steps": int(accepted[1])}


# MEASUREMENTS

def crossings(time, value, level, rising=True):
    """Times at which `value` crosses `level` in one direction, linear between samples."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be matching 1-D arrays")
    if not np.all(np.isfinite(value)):
        raise ValueError("value holds a non-finite sample")
    sign = 1.0 if rising else -1.0
    index = np.nonzero((sign * value[:-1] < 0) & (sign * value[1:] >= 0))[0]
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(times):
    """Mean frequency of a train of edge times, from a least-squares line through them."""
    times = np.asarray(times, float)
    if len(times) < 3:
        raise ValueError("fewer than three edges")
    return 1.0 / np.polyfit(np.arange(len(times)), times, 1)[0]


def phase_errors(times, reference):
    """Phase in radians of each edge against a grid of period 1 / reference with an edge at t = 0.

    Positive is early. Each value lies in [-pi, pi).
    """
    cycles = np.asarray(times, float) * reference
    return -2 * math.pi * (cycles - np.floor(cycles + 0.5))


def lag(times, reference_times, period):
    """Delay of edges from the nearest reference edges, as a fraction of `period` in [0, 1), averaged on the circle."""
    times = np.asarray(times, float)
    reference_times = np.asarray(reference_times, float)
    if len(times) < 3 or len(reference_times) < 1:
        raise ValueError("too few edges")
    delays = (times[:, None] - reference_times[None, :]) / period
    angle = 2 * math.pi * delays[np.arange(len(times)), np.argmin(np.abs(delays), axis=1)]
    return float((np.angle(np.mean(np.exp(1j * angle))) / (2 * math.pi)) % 1.0)


def rise_time(time, value, low, high):
    """Mean time from each rising crossing of `low` to the next rising crossing of `high`."""
    starts = crossings(time, value, low)
    ends = crossings(time, value, high)
    rises = []
    for start, following in zip(starts, np.append(starts[1:], np.inf)):
        later = ends[(ends > start) & (ends < following)]
        if len(later):
            rises.append(later[0] - start)
    if len(rises) < 3:
        raise ValueError("fewer than three rising edges")
    return float(np.mean(rises))


# CHECKS

def free_run(folder, code, **parameters):
    """ph0 frequency, div and mod to ring period ratios, node lags, the lag of each div edge to the
    nearest mod rise in mod periods, and the 20-80 % rise times of ph0, div and mod at one fine code."""
    result = run("free_run.sp", folder, {"code": code, **parameters})
    columns = result["columns"]
    time, vdd = columns["time"], columns["v(vdd)"]
    keep = time > 0.1 * time[-1]
    edges = {name: crossings(time[keep], columns[f"v({name})"][keep], 0.5 * vdd[keep])
             for name in ("ph0", "ph2", "ph5", "ph7", "div", "mod")}
    falling = crossings(time[keep], columns["v(div)"][keep], 0.5 * vdd[keep], rising=False)
    ring = frequency(edges["ph0"])
    mod_period = 1 / frequency(edges["mod"])
    rises = {name: rise_time(time[keep], columns[f"v({name})"][keep], 0.2 * vdd[keep], 0.8 * vdd[keep])
             for name in ("ph0", "div", "mod")}
    return {"freq": ring, "div_ratio": ring / frequency(edges["div"]), "mod_ratio": ring / frequency(edges["mod"]),
            "lags": {name: lag(edges[name], edges["ph0"], 1 / ring) for name in ("ph2", "ph5", "ph7")},
            "div_lag": lag(edges["div"], edges["ph0"], 1 / ring),
            "div_rise_to_mod": edge_distance(edges["div"], edges["mod"], mod_period),
            "div_fall_to_mod": edge_distance(falling, edges["mod"], mod_period),
            "rise": rises["ph0"], "div_rise": rises["div"], "mod_rise": rises["mod"],
            "cpu": result["cpu"], "steps": result["steps"]}


def edge_distance(times, reference_times, period):
    """Largest distance of any edge in `times` from the nearest edge in `reference_times`, in periods."""
    times, reference_times = np.asarray(times, float), np.asarray(reference_times, float)
    if len(times) < 2 or len(reference_times) < 2:
        raise ValueError("too few edges to compare")
    nearest = np.abs(times[:, None] - reference_times[None, :]).min(axis=1)
    return float(nearest.max() / period)


def pulse_gate(values, points=4001):
    """The gate waveform that pulse.sp applies, for ring_model."""
    tc, tw, tr, vdd = values["tc"], values["tw"], values["tr"], values["vdd"]
    time = np.linspace(tc - 0.5 * tw - tr, tc + 0.5 * tw + tr, points)
    corners = [tc - 0.5 * (tw + tr), tc - 0.5 * (tw - tr), tc + 0.5 * (tw - tr), tc + 0.5 * (tw + tr)]
    vinj = np.interp(time, corners, [0.0, vdd, vdd, 0.0])
    return time, ring_model.gate(vinj, vdd - vinj, values["wgate"])


def pulse(folder, **parameters):
    """Phase error of ph0 before and after one injection pulse, from its edges and from the phase state."""
    result = run("pulse.sp", folder, parameters)
    columns, values = result["columns"], result["values"]
    edges = crossings(columns["time"], columns["v(ph0)"], 0.5 * columns["v(vdd)"])
    errors = phase_errors(edges, values["f0"])
    start = values["tc"] - 0.5 * values["tw"] - values["tr"] - 20e-12
    stop = values["tc"] + 0.5 * values["tw"] + values["tr"] + 20e-12
    before, after = errors[edges < start], errors[edges > stop]
    if len(before) < 2 or len(after) < 2:
        raise RunError("too few ph0 edges on one side of the pulse")
    return {"before": float(np.mean(before)), "after": float(np.mean(after)),
            "state": float(values["theta0"] + columns["v(nring#phase)"][-1]),
            "spread": float(max(np.ptp(before), np.ptp(after))), "values": values,
            "cpu": result["cpu"], "steps": result["steps"]}


def lock(folder, deck="lock.sp", references=20, **parameters):
    """Mean ring frequency over the last `references` reference periods, from ph0 edges and from the phase state."""
    result = run(deck, folder, parameters)
    columns, values = result["columns"], result["values"]
    fref, time = values["fref"], columns["time"]

    # halfway between pulses, where the state is a straight line
    last = math.floor((time[-1] - values["tc"]) * fref)
    end = values["tc"] + (last - 0.5) / fref
    start = end - references / fref
    if start < 0.25 * time[-1]:
        raise RunError("the run is too short to leave time for locking")

    def mean_frequency(node):
        edges = crossings(time, columns[f"v({node})"], 0.5 * columns["v(vdd)"])
        first = edges[np.argmin(np.abs(edges - start))]
        final = edges[np.argmin(np.abs(edges - end))]
        count = int(np.sum((edges > first) & (edges <= final)))
        return count / (final - first), count

    frame = values.get("frame", values["ratio"] * fref) or values["ratio"] * fref * (1 + values["offset"])
    phase = np.interp([start, end], time, columns["v(nring#phase)"])
    found = {"freq_state": frame + np.diff(phase)[0] / (2 * math.pi * (end - start)), "target": values["ratio"] * fref,
             "references": time[-1] * fref, "cpu": result["cpu"], "analysis": result["analysis"], "steps": result["steps"]}
    found["freq_edges"], found["edges"] = mean_frequency("ph0")
    if "v(q0)" in columns:
        found["freq_buffered"] = mean_frequency("q0")[0]
    return found


def main():
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        (ROOT / "build" / "model").mkdir(parents=True, exist_ok=True)
        base = tempfile.mkdtemp(prefix="smoke-", dir=ROOT / "build" / "model")
    folder = Path(base)
    try:
        free = free_run(folder / "free", 85, kf=-3.2e6)
        locked = lock(folder / "lock")
        loaded = lock(folder / "load", deck="load.sp", references=2, theta0=0, tstop="24n")
    except (RunError, ValueError) as error:
        print(f"error: {error}")
        return 1
    expected = 4e9 - 3.2e6 * (85 - 64)
    figures = {
        "free_freq_error_ppm": (free["freq"] / expected - 1) * 1e6,
        "div_ratio": free["div_ratio"],
        "lock_freq_error_ppm": (locked["freq_edges"] / locked["target"] - 1) * 1e6,
        "lock_cpu_per_reference_ms": 1e3 * locked["analysis"] / locked["references"],
        "lock_steps_per_reference": locked["steps"] / locked["references"],
        "load_cpu_per_reference_ms": 1e3 * loaded["analysis"] / loaded["references"],
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
