# ==============================================================================
# benchmark.py
# Look-up time against warm ngspice operating points
# ==============================================================================

import json
import platform
import time
from pathlib import Path

import numpy as np

from . import agreement, corner, search, sharedspice
from .errors import SimulationError

QUERIES = 60
QUERY_SEED = 7
BIAS_SEED = 11
SINGLE_POINTS = 200
BATCH_ROUNDS = 20
LOOKUPS = 10000

# Warm points move each bias by up to this much from the sized device (V)
BIAS_STEP = 0.03

# Table and ngspice must describe the same devices
AGREEMENT_PCT = 5.0


def _timed(action):
    started = time.perf_counter()
    result = action()
    return time.perf_counter() - started, result


def bias_rounds(devices, table_by_kind, rounds, seed=BIAS_SEED):
    """Fixed random biases near each device's own, inside its table: rounds x devices x (vgs, vds)."""
    rng = np.random.default_rng(seed)
    points = np.empty((rounds, len(devices), 2))
    for index, device in enumerate(devices):
        table = table_by_kind[device["type"]]
        for column, name in enumerate(("vgs", "vds")):
            low, high = table.bounds(name)
            moved = device[name] + rng.uniform(-BIAS_STEP, BIAS_STEP, rounds)
            points[:, index, column] = np.clip(moved, low, high)
    return points


def lookup_batch(devices, table_by_kind, biases):
    """IDS and gm of every device at its bias, one look-up call per device type."""
    ids = np.empty(len(devices))
    gm = np.empty(len(devices))
    for kind, table in table_by_kind.items():
        members = [k for k, d in enumerate(devices) if d["type"] == kind]
        if not members:
            continue
        ng = np.array([devices[k]["ng"] for k in members], float)
        values = table.lookup(biases[members, 0], biases[members, 1],
                              [devices[k]["l"] for k in members],
                              [devices[k]["w"] / devices[k]["ng"] for k in members])
        ids[members] = ng * values["ids"]
        gm[members] = ng * values["gm"]
    return ids, gm


def warm_times(warm, rounds):
    """Seconds of each warm point (alter, op and read-back) and the results."""
    spice = warm.spice
    since = spice.mark()
    warm.solve(rounds[0])
    warm.drop_plots()
    seconds = []
    results = []
    for biases in rounds[1:]:
        elapsed, values = _timed(lambda: warm.solve(biases))
        seconds.append(elapsed)
        results.append(values)
        warm.drop_plots()
    spice.check(since, "warm operating points")
    return np.array(seconds), np.array(results)


def worst_error_pct(table_values, ngspice_values):
    table_values = np.asarray(table_values, float)
    ngspice_values = np.asarray(ngspice_values, float)
    if not np.all(np.isfinite(ngspice_values)) or np.any(ngspice_values <= 0):
        raise SimulationError("a warm operating point gave a current that is not positive")
    return float(np.max(np.abs(table_values / ngspice_values - 1)) * 100)


def run(corner_name, folder, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    table_by_kind = {kind: corner.load_corner(folder, kind, corner_name) for kind in ("nmos", "pmos")}
    header = table_by_kind["nmos"].meta["header"]

    # Whole sizing queries, as drawn by the agreement bench
    drawn = agreement.draw_queries(table_by_kind, 1.2, corner_name, QUERIES, seed=QUERY_SEED)
    query_times = []
    devices = []
    for item in drawn:
        query = item["query"]
        try:
            elapsed, answer = _timed(lambda: search.size(table_by_kind[query.type], query))
        except search.SizerError:
            continue
        query_times.append(elapsed)
        devices.append(answer.device(query))
    if len(devices) < QUERIES // 2:
        raise SimulationError(f"only {len(devices)} of {QUERIES} benchmark queries were answered")

    # Vectorised throughput of the look-up
    table = table_by_kind["nmos"]
    rng = np.random.default_rng(1)
    points = [rng.uniform(*table.bounds(name), LOOKUPS) for name in ("vgs", "vds")]
    points += [np.exp(rng.uniform(*np.log(table.bounds(name)), LOOKUPS)) for name in ("length", "width")]
    throughput = _timed(lambda: table.lookup(*points))[0] / LOOKUPS

    # One device: scalar look-ups against warm single-device operating points
    first = devices[0]
    single_rounds = bias_rounds([first], table_by_kind, SINGLE_POINTS + 1)
    first_table = table_by_kind[first["type"]]
    scalar = []
    scalar_ids = []
    for biases in single_rounds[1:]:
        vgs, vds = biases[0]
        elapsed, values = _timed(lambda: first_table.lookup(vgs, vds, first["l"], first["w"] / first["ng"]))
        scalar.append(elapsed)
        scalar_ids.append(first["ng"] * float(values["ids"]))
    single_seconds, single_results = warm_times(sharedspice.WarmPoints([first], header), single_rounds)
    single_error = worst_error_pct(scalar_ids, single_results[:, 0, 0])

    # The batch: one look-up call per type against one warm operating point of all devices
    batch_rounds = bias_rounds(devices, table_by_kind, BATCH_ROUNDS + 1, seed=BIAS_SEED + 1)
    batch_lookup = []
    batch_ids = []
    for biases in batch_rounds[1:]:
        elapsed, (ids, _) = _timed(lambda: lookup_batch(devices, table_by_kind, biases))
        batch_lookup.append(elapsed)
        batch_ids.append(ids)
    batch_seconds, batch_results = warm_times(sharedspice.WarmPoints(devices, header), batch_rounds)
    batch_error = worst_error_pct(np.array(batch_ids), batch_results[:, :, 0])

    count = len(devices)
    figures = {
        "corner": corner_name,
        "machine": platform.node(),
        "queries_answered": count,
        "sizing_query_median_ms": float(np.median(query_times) * 1e3),
        "sizing_query_slowest_ms": float(np.max(query_times) * 1e3),
        "lookup_scalar_us": float(np.median(scalar) * 1e6),
        "lookup_vectorised_us_per_point": throughput * 1e6,
        "lookup_batch_us_per_device": float(np.median(batch_lookup) / count * 1e6),
        "warm_op_single_us": float(np.median(single_seconds) * 1e6),
        "warm_op_batch_us_per_device": float(np.median(batch_seconds) / count * 1e6),
        "single_ids_worst_error_pct": single_error,
        "batch_ids_worst_error_pct": batch_error,
        "tables_samples_mib": sum(t.nbytes()[0] for t in table_by_kind.values()) / 2**20,
        "tables_splines_mib": sum(t.nbytes()[1] for t in table_by_kind.values()) / 2**20,
    }
    figures["single_ratio"] = figures["warm_op_single_us"] / figures["lookup_scalar_us"]
    figures["batch_ratio"] = figures["warm_op_batch_us_per_device"] / figures["lookup_batch_us_per_device"]
    (work / "benchmark.json").write_text(json.dumps(figures, indent=2) + "\n")

    rows = [
        ("sizing query, median", figures["sizing_query_median_ms"], "ms"),
        ("sizing query, slowest", figures["sizing_query_slowest_ms"], "ms"),
        ("look-up, one point per call", figures["lookup_scalar_us"], "us"),
        (f"look-up, per device in a batch of {count}", figures["lookup_batch_us_per_device"], "us"),
        (f"look-up, per point in a call of {LOOKUPS}", figures["lookup_vectorised_us_per_point"], "us"),
        ("warm ngspice .op, one device", figures["warm_op_single_us"], "us"),
        (f"warm ngspice .op, per device in a batch of {count}", figures["warm_op_batch_us_per_device"], "us"),
        ("IDS, table against warm ngspice, worst, one device", single_error, "%"),
        ("IDS, table against warm ngspice, worst, batch", batch_error, "%"),
        ("tables in memory, samples", figures["tables_samples_mib"], "MiB"),
        ("tables in memory, spline coefficients", figures["tables_splines_mib"], "MiB"),
    ]
    print(f"Sizer benchmark at corner {corner_name} ({len(drawn)} queries, {count} answered, "
          f"tables in {folder})")
    for name, value, unit in rows:
        print(f"  {name:<52} {value:10.3f} {unit}")
    print(f"  {'warm ngspice .op over one look-up, one device':<52} {figures['single_ratio']:10.1f} x")
    print(f"  {'warm ngspice .op over look-up, batch of ' + str(count):<52} {figures['batch_ratio']:10.1f} x")
    print(f"  figures written to {work / 'benchmark.json'}")

    # A look-up that disagrees with ngspice times a different device
    if max(single_error, batch_error) > AGREEMENT_PCT:
        raise SimulationError(f"table and warm ngspice differ by up to {max(single_error, batch_error):.2f} % "
                              f"in IDS, more than {AGREEMENT_PCT:g} %")
    return 0
