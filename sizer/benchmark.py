# ==============================================================================
# benchmark.py
# Query time and table size against ngspice
# ==============================================================================

import time
from pathlib import Path

import numpy as np

from . import agreement, confirm, corner, search

QUERIES = 60
LOOKUPS = 10000
OP_RUNS = 5


def _median_seconds(action, repeats):
    times = []
    for _ in range(repeats):
        started = time.perf_counter()
        action()
        times.append(time.perf_counter() - started)
    return float(np.median(times))


def run(corner_name, folder, work):
    tables_by_kind = {kind: corner.load_corner(folder, kind) for kind in ("nmos", "pmos")}
    table = tables_by_kind["nmos"]
    header = table.meta["header"]

    # One look-up of all four quantities
    rng = np.random.default_rng(1)
    points = [rng.uniform(*table.bounds(name), LOOKUPS) for name in ("vgs", "vds")]
    points += [np.exp(rng.uniform(*np.log(table.bounds(name)), LOOKUPS)) for name in ("length", "width")]
    lookup = _median_seconds(lambda: table.evaluate(*points), 3) / LOOKUPS

    # Whole sizing queries, as drawn by the agreement bench
    drawn = agreement.draw_queries(tables_by_kind, 1.2, corner_name, QUERIES, seed=7)
    query_times = []
    answers = []
    for item in drawn:
        query = item["query"]
        started = time.perf_counter()
        try:
            answers.append((query, search.size(tables_by_kind[query.type], query)))
        except search.SizerError:
            pass
        query_times.append(time.perf_counter() - started)

    # ngspice: a whole run for one device, and a batch per device
    query, answer = answers[0]
    single = _median_seconds(
        lambda: confirm.operating_points([answer.device(query)], header, Path(work), "single"), OP_RUNS)
    devices = [a.device(q) for q, a in answers]
    batch = _median_seconds(
        lambda: confirm.operating_points(devices, header, Path(work), "batch"), 1) / len(devices)

    samples = sum(t.nbytes()[0] for t in tables_by_kind.values())
    splines = sum(t.nbytes()[1] for t in tables_by_kind.values())
    rows = [
        ("sizing query, median", np.median(query_times) * 1e3, "ms"),
        ("sizing query, slowest", np.max(query_times) * 1e3, "ms"),
        ("table look-up, one point", lookup * 1e6, "us"),
        ("ngspice .op, one device, whole run", single * 1e3, "ms"),
        (f"ngspice .op, per device in a batch of {len(devices)}", batch * 1e3, "ms"),
        ("tables in memory, samples", samples / 2**20, "MiB"),
        ("tables in memory, spline coefficients", splines / 2**20, "MiB"),
    ]
    print(f"Sizer benchmark at corner {corner_name} ({len(query_times)} queries, tables in {folder})")
    for name, value, unit in rows:
        print(f"  {name:<48} {value:10.3f} {unit}")
    print(f"  {'whole ngspice .op over median sizing query':<48} {single / np.median(query_times):10.1f} x")
    print(f"  {'batched ngspice .op over one table look-up':<48} {batch / lookup:10.0f} x")
    return 0
