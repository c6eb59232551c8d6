# ==============================================================================
# queries.py
# Committed sizing queries and their recorded answers
# ==============================================================================

import math
import tomllib
from pathlib import Path

from . import confirm, corner, mismatch, search
from .errors import SizerError

# Tolerances of a re-run against its record
VGS_TOLERANCE_V = 1e-3
ERROR_TOLERANCE_PCT = 0.5

DEVICE_KEYS = {"name", "type", "corner", "vds", "ids", "fingers", "limits", "answer"}
ANSWER_KEYS = ("w", "l", "ng", "vgs", "ids_error_pct", "gm_error_pct")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"no query file {path}")
    try:
        document = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise SizerError(f"query file {path} is not valid TOML ({exc})") from exc
    devices = document.get("device")
    if set(document) - {"device"} or not isinstance(devices, list) or not devices:
        raise SizerError(f"query file {path} must hold [[device]] entries and nothing else")

    entries = []
    names = set()
    for number, device in enumerate(devices, 1):
        where = f"{path}, device {number}"
        unknown = set(device) - DEVICE_KEYS
        if unknown:
            raise SizerError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("name", "type", "corner", "vds", "ids"):
            if key not in device:
                raise SizerError(f"{where}: missing '{key}'")
        if device["name"] in names:
            raise SizerError(f"{where}: name '{device['name']}' is used twice")
        names.add(device["name"])
        try:
            query = search.Query(type=device["type"], corner=device["corner"],
                                 vds=_number(device["vds"]), ids=_number(device["ids"]),
                                 limits=dict(device.get("limits", {})), fingers=device.get("fingers"))
        except SizerError as exc:
            raise SizerError(f"{where}: {exc}") from exc
        answer = device.get("answer")
        if answer is not None and set(answer) != set(ANSWER_KEYS):
            raise SizerError(f"{where}: answer needs exactly {', '.join(ANSWER_KEYS)}")
        entries.append({"name": device["name"], "query": query, "answer": answer})
    return entries


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizerError(f"{value!r} is not a number")
    return float(value)


# ------------------------------------------------------------------------------
# Sizing and comparison
# ------------------------------------------------------------------------------

def solve(entries, tables_root):
    """Size and confirm every entry, returning the fresh answers by name."""
    results = {}
    by_corner = {}
    for entry in entries:
        by_corner.setdefault(entry["query"].corner, []).append(entry)

    for corner_name, group in by_corner.items():
        folder = corner.corner_folder(corner_name, tables_root)
        loaded = {}
        sized = []
        for entry in group:
            query = entry["query"]
            if query.type not in loaded:
                table = corner.load_corner(folder, query.type, corner_name)
                avt = None
                if any("sigma_vt" in e["query"].limits for e in group if e["query"].type == query.type):
                    avt = mismatch.load_avt(folder, query.type, corner_name)
                loaded[query.type] = (table, avt)
            table, avt = loaded[query.type]
            try:
                sized.append((entry, search.size(table, query, avt)))
            except SizerError as exc:
                raise SizerError(f"{entry['name']}: {exc}") from exc

        header = next(iter(loaded.values()))[0].meta["header"]
        measured = confirm.operating_points([a.device(e["query"]) for e, a in sized], header,
                                            Path(folder) / "queries", "queries")
        for (entry, answer), values in zip(sized, measured):
            errors = search.errors(answer, values)
            results[entry["name"]] = {"w": answer.w, "l": answer.l, "ng": answer.ng,
                                      "vgs": round(answer.vgs, 6),
                                      "ids_error_pct": round(errors["ids_error_pct"], 3),
                                      "gm_error_pct": round(errors["gm_error_pct"], 3)}
    return results


def differences(recorded, fresh):
    """What differs between a recorded and a fresh answer; empty when they match."""
    if recorded is None:
        return ["no recorded answer"]
    found = []
    for key in ("w", "l", "ng"):
        if not math.isclose(float(recorded[key]), float(fresh[key]), rel_tol=0, abs_tol=1e-9):
            found.append(f"{key} {fresh[key]:g} against {recorded[key]:g}")
    if abs(float(recorded["vgs"]) - fresh["vgs"]) > VGS_TOLERANCE_V:
        found.append(f"vgs {fresh['vgs']:.4f} V against {float(recorded['vgs']):.4f} V")
    for key in ("ids_error_pct", "gm_error_pct"):
        if abs(float(recorded[key]) - fresh[key]) > ERROR_TOLERANCE_PCT:
            found.append(f"{key} {fresh[key]:.2f} against {float(recorded[key]):.2f}")
        if abs(fresh[key]) > 5.0:
            found.append(f"{key} {fresh[key]:.2f} exceeds 5%")
    return found


def check(paths, tables_root):
    failures = 0
    for path in paths:
        entries = read(path)
        fresh = solve(entries, tables_root)
        for entry in entries:
            found = differences(entry["answer"], fresh[entry["name"]])
            answer = fresh[entry["name"]]
            status = "matches" if not found else "DIFFERS: " + "; ".join(found)
            print(f"{path}: {entry['name']:<16} W {answer['w']:7.2f} um  L {answer['l']:5.2f} um  "
                  f"ng {answer['ng']:<2d} {status}")
            failures += bool(found)
    if failures:
        print(f"{failures} recorded answers no longer match; re-record them once the change is understood")
    return 1 if failures else 0


# ------------------------------------------------------------------------------
# Recording
# ------------------------------------------------------------------------------

def _toml_number(value):
    # Adding 0.0 turns a rounded -0.0 into 0.0
    text = f"{float(value) + 0.0:.6g}"
    return text if any(c in text for c in ".e") else text + ".0"


def _toml_limit(value):
    if isinstance(value, search.Limit):
        if value.min is not None and value.min == value.max:
            return _toml_number(value.min)
        parts = [f"{key} = {_toml_number(bound)}" for key, bound in value.as_dict().items()]
        return "{ " + ", ".join(parts) + " }"
    return _toml_number(value)


def format_entries(entries, answers, preamble):
    lines = list(preamble)
    for entry in entries:
        query = entry["query"]
        answer = answers.get(entry["name"], entry["answer"])
        lines += ["", "[[device]]",
                  f'name   = "{entry["name"]}"',
                  f'type   = "{query.type}"',
                  f'corner = "{query.corner}"',
                  f"vds    = {_toml_number(query.vds)}",
                  f"ids    = {_toml_number(query.ids)}"]
        if query.fingers:
            lines.append(f"fingers = {int(query.fingers)}")
        if query.limits:
            lines += ["", "[device.limits]"]
            width = max(len(name) for name in query.limits)
            lines += [f"{name:<{width}} = {_toml_limit(limit)}" for name, limit in query.limits.items()]
        if answer:
            lines += ["", "[device.answer]"]
            width = max(len(key) for key in ANSWER_KEYS)
            for key in ANSWER_KEYS:
                value = answer[key]
                text = str(int(value)) if key == "ng" else _toml_number(value)
                lines.append(f"{key:<{width}} = {text}")
    return "\n".join(lines) + "\n"


def record(paths, tables_root):
    for path in paths:
        path = Path(path)
        entries = read(path)
        answers = solve(entries, tables_root)
        preamble = []
        for line in path.read_text().splitlines():
            if line.startswith("[[device]]"):
                break
            preamble.append(line)
        while preamble and not preamble[-1].strip():
            preamble.pop()
        text = format_entries(entries, answers, preamble)
        read_back = tomllib.loads(text)
        if len(read_back["device"]) != len(entries):
            raise SizerError(f"rewriting {path} lost devices")
        path.write_text(text)
        print(f"{path}: recorded {len(entries)} answers")
    return 0
