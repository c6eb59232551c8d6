# ==============================================================================
# agreement.py
# Random sizing queries confirmed by ngspice operating points
# ==============================================================================

import csv
import os
import sys
from pathlib import Path

import numpy as np

from . import confirm, corner, search
from .errors import SizerError

QUERIES = 200
SEED = 20150911
TOLERANCE_PCT = 5.0

# Reference devices are drawn inside these bounds
VGS_LOW = 0.2
VDS_LOW = 0.02

MODES = ("fixed_length", "length_range", "output_resistance", "noise", "vgs_only")


# ------------------------------------------------------------------------------
# Queries
# ------------------------------------------------------------------------------

def _grid(value):
    return round(round(value / search.GRID_UM) * search.GRID_UM, 6)


def draw_queries(tables_by_kind, vdd, corner_name, count=QUERIES, seed=SEED):
    """Queries built around random reference devices, so each has an answer."""
    rng = np.random.default_rng(seed)
    queries = []
    for index in range(count):
        kind = ("nmos", "pmos")[rng.integers(2)]
        table = tables_by_kind[kind]
        l_low, l_high = table.bounds("length")
        w_low, w_high = table.bounds("width")
        length = _grid(np.exp(rng.uniform(np.log(l_low), np.log(l_high))))
        width = _grid(np.exp(rng.uniform(np.log(w_low), np.log(w_high))))
        vds = float(rng.uniform(max(VDS_LOW, table.bounds("vds")[0]), min(vdd, table.bounds("vds")[1])))
        vgs = float(rng.uniform(max(VGS_LOW, table.bounds("vgs")[0]), min(vdd, table.bounds("vgs")[1])))
        mode = MODES[rng.integers(len(MODES))]

        reference = {k: float(v) for k, v in table.lookup(vgs, vds, length, width).items()}
        gm_min = 0.98 * reference["gm"]
        limits = {"vgs": {"max": vdd}}
        if mode == "fixed_length":
            limits.update(length=length, gm={"min": gm_min})
        elif mode == "length_range":
            limits.update(length={"min": max(l_low, _grid(length / 2)), "max": min(l_high, _grid(length * 2))},
                          gm={"min": gm_min})
        elif mode == "output_resistance":
            limits.update(ro={"min": 0.98 / reference["gds"]}, gm={"min": 0.9 * reference["gm"]})
        elif mode == "noise":
            limits.update(length=length, gm={"min": 0.9 * reference["gm"]},
                          noise={"max": 1.02 * np.sqrt(reference["noise_psd"])})
        else:
            limits.update(length=length, vgs={"max": vgs})

        query = search.Query(type=kind, corner=corner_name, vds=vds, ids=reference["ids"], limits=limits)
        queries.append({"index": index, "mode": mode, "query": query,
                        "reference": {"vgs": vgs, "w": width, "l": length}})
    return queries


def verdict(ids_error_pct, gm_error_pct, tolerance=TOLERANCE_PCT):
    """A query agrees when IDS and gm both lie within tolerance."""
    return abs(ids_error_pct) <= tolerance and abs(gm_error_pct) <= tolerance


def agreement_pct(passed, total):
    if total <= 0:
        raise SizerError("agreement over no queries")
    return 100.0 * passed / total


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

FIELDS = ("index", "mode", "type", "vds", "ids", "limits", "w", "l", "ng", "vgs",
          "ids_table", "ids_ngspice", "ids_error_pct", "gm_table", "gm_ngspice", "gm_error_pct",
          "result")


def _environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SizerError(f"the agreement bench runs under signoff; {', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise SizerError(f"SIGNOFF_HEADER names no file ({header})")
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
            Path(os.environ["SIGNOFF_DIR"]), header.read_text())


def run(count=QUERIES):
    corner_name, vdd, folder, header = _environment()
    table_folder = folder / "tables"
    corner.fill_corner(corner_name, header, table_folder, with_mismatch=False)
    tables_by_kind = {kind: corner.load_corner(table_folder, kind, corner_name) for kind in ("nmos", "pmos")}

    drawn = draw_queries(tables_by_kind, vdd, corner_name, count)
    rows = []
    answered = []
    for item in drawn:
        query = item["query"]
        row = {"index": item["index"], "mode": item["mode"], "type": query.type,
               "vds": f"{query.vds:.6g}", "ids": f"{query.ids:.6g}",
               "limits": " ".join(f"{k}:{v.as_dict()}" for k, v in query.limits.items())}
        try:
            answer = search.size(tables_by_kind[query.type], query)
        except SizerError as exc:
            row["result"] = f"no answer: {exc}"
            rows.append(row)
            continue
        row.update(w=answer.w, l=answer.l, ng=answer.ng, vgs=f"{answer.vgs:.6f}")
        rows.append(row)
        answered.append((row, query, answer))

    measured = confirm.operating_points([a.device(q) for _, q, a in answered], header,
                                        folder / "confirm")
    passed = 0
    for (row, _, answer), values in zip(answered, measured):
        errors = search.errors(answer, values)
        ok = verdict(errors["ids_error_pct"], errors["gm_error_pct"])
        passed += ok
        row.update(ids_table=f"{answer.ids:.6g}", ids_ngspice=f"{values['ids']:.6g}",
                   ids_error_pct=f"{errors['ids_error_pct']:.3f}",
                   gm_table=f"{answer.gm:.6g}", gm_ngspice=f"{values['gm']:.6g}",
                   gm_error_pct=f"{errors['gm_error_pct']:.3f}",
                   result="agrees" if ok else "miss")

    _write(folder / "queries.csv", rows)
    misses = [row for row in rows if row.get("result") != "agrees"]
    _write(folder / "misses.csv", misses)

    worst = max((max(abs(float(r["ids_error_pct"])), abs(float(r["gm_error_pct"])))
                 for r, _, _ in answered), default=float("nan"))
    # Only these lines carry figures: signoff reads every 'name = number'
    print(f"agreement_pct = {agreement_pct(passed, len(rows)):.1f}")
    print(f"misses = {len(misses)}")
    print(f"worst_error_pct = {worst:.3f}")
    print(f"misses and every query are listed in {folder / 'misses.csv'} and {folder / 'queries.csv'}",
          file=sys.stderr)
    return 0


def _write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)
