"""Reads the sizing runs and writes their tables."""

import argparse
import csv
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))
import hand  # noqa: E402

STAGES = 4
TARGETS = (37e3, 55e3)
# R_in aimed at tt; every other corner follows the reference resistor
DESIGN_RIN = 37e3
# loop margins: each gate line stays 10 mV inside its rail, and may pass VCM by 0.1 V
RAIL_MARGIN = 0.010
PAST_VCM = 0.100
CLOAD = 100e-15
MODULATION = 0.08
TONES = 7
# largest change of the 10 mV output between the last two half-microsecond windows
SETTLE_MAX = 0.01

# the corners that must close with margin, and the margin asked of the gate budget
CLOSING = ("tt", "ss_hot", "ff_hot")
GATE_MARGIN = 0.020
# least relative margin of k_ed, C_in and bandwidth wanted at those corners
MARGIN_WANTED = 0.10
# AM -3 dB over the ladder's at the chosen point, 0.894 to 0.901 over its four settled corners
BW_CALIBRATION = 0.90
# block current beside the wells at tt, scaled by the IREF law at each corner, against the row
BLOCK_AT_TT = 8e-9
IBIAS_MAX = 12e-9
LIMITS = {"ked": 40.0, "cin_pf": 1.0, "bw_khz": 250.0, "rin_kohm": (25.0, 55.0)}

# cap_mim_m3_1 at each cap corner (parameters_cap_*.spice): F per um2, and the growth dw of
# each side in um; the decks draw C_X with sides sqrt(C / 2 fF) - 0.15 um
MIM = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

# swing fit of the rf window: the tone, the columns point.sp writes, and the least window
RF_FREQUENCY = 434e6
WAVE_COLUMNS = ("time", "rfp", "x", "g")
FIT_CYCLES = 10
FIT_SAMPLES_PER_CYCLE = 8

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
WORD = re.compile(r"^(\w+)=(\S*)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
PLAIN_NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
TEXT_KEYS = {"corner", "name", "run", "device"}


class TableError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise TableError(f"{where}: not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def parse_line(line, where):
    kind, *words = line.split()
    record = {"kind": kind}
    for word in words:
        match = WORD.match(word)
        if not match:
            raise TableError(f"{where}: unparsed word {word!r}")
        key, text = match.groups()
        record[key] = text if key in TEXT_KEYS else number(text, f"{where}: {key}")
    return record


def read_log(path, kinds):
    """Records of the given kinds; the log must end with 'job done'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if "job done" not in (line.strip() for line in lines):
        raise TableError(f"{path}: run did not finish")
    records = []
    for number_, line in enumerate(lines, 1):
        head = line.split(" ", 1)[0]
        if head in kinds:
            records.append(parse_line(line, f"{path}:{number_}"))
    return records


def read_timings(path):
    """Seconds of every transient, by run: each 'timing' line is followed by ngspice's
    'Transient analysis time = X'."""
    lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    timings = {}
    for index, line in enumerate(lines):
        if not line.startswith("timing "):
            continue
        record = parse_line(line, f"{path}:{index + 1}")
        following = lines[index + 1] if index + 1 < len(lines) else ""
        match = re.match(r"^Transient analysis time = (\S+)$", following.strip())
        if not match:
            raise TableError(f"{path}:{index + 2}: no transient time after the timing line")
        timings.setdefault(record["run"], []).append(number(match.group(1), f"{path}:{index + 2}"))
    return timings


def corner_figures(corner):
    if corner not in hand.CORNERS:
        raise TableError(f"unknown corner {corner!r}")
    celsius, res, vdd = hand.CORNERS[corner]
    temp = hand.kelvin(celsius)
    return temp, vdd, DESIGN_RIN * hand.rin_factor(temp, res)


def mim_value(cx, corner):
    """C_X as the kit draws it at a corner; signoff's corners move res and cap together."""
    area, grow = MIM[hand.CORNERS[corner][1]]
    side = math.sqrt(cx / 2e-15) - 0.15
    return area * (side + grow) ** 2


def log_interpolate(x, x1, y1, x2, y2):
    """y at x, linear in ln x through (x1, y1) and (x2, y2); extrapolates."""
    t = math.log(x / x1) / math.log(x2 / x1)
    return y1 + t * (y2 - y1)


def sweep_rows(paths, fbs, cxs):
    rows = []
    for path in paths:
        records = read_log(path, {"point", "conv"})
        points = {}
        convs = {}
        for record in records:
            key = (record["fb"], record["cx"])
            if record["kind"] == "point":
                points.setdefault(key, {})[record["target"]] = record
            else:
                convs[key] = record
        for fb in fbs:
            for cx in cxs:
                key = (fb, cx)
                found = points.get(key, {})
                if set(found) != set(TARGETS) or key not in convs:
                    raise TableError(f"{path}: point fb={fb} cx={cx} is incomplete")
                rows.append(grid_row(found, convs[key]))
        if len(points) != len(fbs) * len(cxs):
            raise TableError(f"{path}: {len(points)} points, expected {len(fbs) * len(cxs)}")
    return rows


def well_currents(record):
    """Well currents of the eight devices of each type, in nA. The X-node probe's two devices
    sit on the same well lines, so the sources carry 9/8 of the mixer's share. Both lines are
    counted against the bias row, which overstates it where the chain passes the p-well's
    current on to the n-well. The rest returns through VCM (positive: VCM must sink it)."""
    p_well = abs(record["ipw"]) * 8 / 9
    n_well = abs(record["inw"]) * 8 / 9
    return {"iwell_na": (p_well + n_well) * 1e9, "vcm_load_na": (p_well - n_well) * 1e9}


def grid_row(found, conv):
    low, high = found[TARGETS[0]], found[TARGETS[1]]
    corner = low["corner"]
    temp, vdd, design = corner_figures(corner)
    vgs_n = log_interpolate(design, low["rin"], low["vgs_n"], high["rin"], high["vgs_n"])
    vsg_p = log_interpolate(design, low["rin"], low["vsg_p"], high["rin"], high["vsg_p"])
    # channel resistance at the design R_in, with the divider as found at 37 kOhm
    r_design = (1 / low["g"]) * design / low["rin"]
    cx = mim_value(low["cx"], corner)
    row = {
        "corner": corner, "l": low["l"], "wn": low["wn"], "wp": low["wp"], "fb": low["fb"],
        "cx_pf": low["cx"] * 1e12,
        "converged": int(low["converged"] and high["converged"]),
        "sum37": low["vgs_n"] + low["vsg_p"], "sum55": high["vgs_n"] + high["vsg_p"],
        "rin37": low["rin"], "rin55": high["rin"],
        "vgs_n37": low["vgs_n"], "vsg_p37": low["vsg_p"],
        "design_kohm": design / 1e3, "vgs_n": vgs_n, "vsg_p": vsg_p, "sum": vgs_n + vsg_p,
        "margin": vdd - 2 * RAIL_MARGIN - (vgs_n + vsg_p),
        "vcm_low": vsg_p + RAIL_MARGIN, "vcm_high": vdd - RAIL_MARGIN - vgs_n,
        "cin_pf": low["cin"] * 1e12, "ked": conv["ked"], "drift": conv["drift"],
        **well_currents(low),
        "nn": low["nn"], "np": low["np"], "cnode_ff": low["cnode"] * 1e15,
        "r37_kohm": 1e-3 / low["g"],
        "rin37_hand": hand.rin(1 / low["g"], STAGES, cx, low["cnode"]),
        "ked_hand": hand.ked(STAGES, temp, low["nn"], low["np"], cx, low["cnode"]),
        "bw_plan_khz": hand.bandwidth(r_design, STAGES, cx, low["cnode"]) / 1e3,
        "bw_ladder_khz": hand.ladder_bandwidth(r_design, STAGES, cx, low["cnode"], CLOAD) / 1e3,
    }
    return row


def write_csv(rows, out):
    writer = csv.DictWriter(out, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: value if isinstance(value, str) else f"{value:.5g}"
                         for key, value in row.items()})


def am_bandwidth(dc, tones):
    """-3 dB point from the AM tones, linear in log-log between the tones that bracket it.
    tones: (frequency, sine part, cosine part) of the output, in rising frequency."""
    if dc <= 0:
        raise TableError(f"AM run has no DC output ({dc})")
    total = 1 + TONES * MODULATION ** 2 / 2
    gains = [(f, 2 * math.hypot(s, c) * total / (2 * MODULATION * dc)) for f, s, c in tones]
    if len(gains) != TONES:
        raise TableError(f"AM run has {len(gains)} tones, expected {TONES}")
    for (f1, h1), (f2, h2) in zip(gains, gains[1:]):
        if h1 >= 2 ** -0.5 > h2:
            t = math.log(h1 * 2 ** 0.5) / math.log(h1 / h2)
            return f1 * (f2 / f1) ** t, gains
    raise TableError(f"AM response never crosses -3 dB between {gains[0][0]:g} and {gains[-1][0]:g} Hz")


def read_wave(path):
    """Columns of a waveform file as written by wrdata with the vector names on top: a header
    line naming WAVE_COLUMNS, then one line of plain numbers per time point. Lines starting
    with '#' are comments."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: unreadable ({error})") from None
    header = None
    rows = []
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if header is None:
            if tuple(words) != WAVE_COLUMNS:
                raise TableError(f"{path}:{index}: columns {' '.join(words)}, expected {' '.join(WAVE_COLUMNS)}")
            header = words
            continue
        if len(words) != len(WAVE_COLUMNS) or not all(PLAIN_NUMBER.match(word) for word in words):
            raise TableError(f"{path}:{index}: not a line of {len(WAVE_COLUMNS)} numbers: {line.strip()!r}")
        rows.append([float(word) for word in words])
    if header is None:
        raise TableError(f"{path}: no column names")
    if not rows:
        raise TableError(f"{path}: no samples")
    return np.array(rows).T


def fit_tone(time, values, frequency):
    """DC, in-phase (sine) and quadrature (cosine) amplitude of one tone in a waveform, by least
    squares of dc + a sin(wt) + b cos(wt). Each sample is weighted by the time it stands for,
    half its two steps, so uneven steps count as the continuous waveform would. The window
    need not hold whole cycles, but must hold FIT_CYCLES and FIT_SAMPLES_PER_CYCLE on average."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise TableError(f"fit: {time.shape} times against {values.shape} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise TableError("fit: not a number in the waveform")
    if len(time) < 3:
        raise TableError(f"fit: {len(time)} samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise TableError("fit: time does not rise at every sample")
    cycles = (time[-1] - time[0]) * frequency
    if cycles < FIT_CYCLES:
        raise TableError(f"fit: window holds {cycles:.4g} cycles, at least {FIT_CYCLES} needed")
    if len(time) < FIT_SAMPLES_PER_CYCLE * cycles:
        raise TableError(f"fit: {len(time)} samples over {cycles:.4g} cycles, "
                         f"at least {FIT_SAMPLES_PER_CYCLE} per cycle needed")
    weights = np.sqrt(np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2)
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack((np.ones_like(time), np.sin(phase), np.cos(phase)))
    (dc, in_phase, quadrature), *_ = np.linalg.lstsq(basis * weights[:, None], values * weights, rcond=None)
    return float(dc), float(in_phase), float(quadrature)


def swing_shares(path):
    """RF swing of the X node and the gate node against the input's half swing, each fitted over
    the rf window. The X node swings against v(rfp), so its shares are negated."""
    time, rfp, x_node, gate = read_wave(path)
    _, *reference = fit_tone(time, rfp, RF_FREQUENCY)
    reference = complex(*reference)
    if reference == 0:
        raise TableError(f"{path}: no input tone")
    x_ratio = complex(*fit_tone(time, x_node, RF_FREQUENCY)[1:]) / reference
    gate_ratio = complex(*fit_tone(time, gate, RF_FREQUENCY)[1:]) / reference
    return {"share_x": -x_ratio.real, "share_xq": -x_ratio.imag, "share_g": gate_ratio.real,
            "rf_half_mv": abs(reference) * 1e3}


def point_rows(paths):
    rows = []
    for path in paths:
        records = read_log(path, {"rf", "conv", "amdc", "am", "noise", "setup"})
        by_kind = {}
        for record in records:
            by_kind.setdefault(record["kind"], []).append(record)
        try:
            setup = by_kind["setup"][0]
            rf = {r["inj"]: r for r in by_kind["rf"]}
            conv = {r["amp"]: r for r in by_kind["conv"]}
            noise = {r["inj"]: r for r in by_kind["noise"]}
            amdc = by_kind["amdc"][0]["dc"]
            tones = [(r["f"], r["s"], r["c"]) for r in by_kind["am"]]
            base, plus, minus = rf[0.0], rf[1e-12], rf[-1e-12]
            ked10, ked20 = conv[10e-3]["vb"] / 50e-6, conv[20e-3]["vb"] / 200e-6
            noise0, noise_plus, noise_minus = (noise[k]["density"] for k in (0.0, 1e-12, -1e-12))
        except (KeyError, IndexError) as error:
            raise TableError(f"{path}: missing figure {error}") from None
        # a corner whose lines sit at the loop's limits is slower than the 4 us window; its
        # conversion and bandwidth are left blank and marked unsettled, never estimated here
        settle = abs(conv[10e-3]["vb"] / conv[10e-3]["va"] - 1)
        settled = settle <= SETTLE_MAX
        if settled:
            bw, gains = am_bandwidth(amdc, tones)
        else:
            bw, gains = math.nan, [(0.0, math.nan)]
            ked10 = ked20 = math.nan
        timings = read_timings(path)
        if sorted(timings) != ["am", "conv", "rf"]:
            raise TableError(f"{path}: transient times missing, found {sorted(timings)}")
        # the rf window of the run without injection, written beside the log
        shares = swing_shares(pathlib.Path(path).with_suffix(".wave"))
        corner = setup["corner"]
        temp, vdd, design = corner_figures(corner)
        r = 1 / setup["g"]
        cx = mim_value(setup["cx"], corner)
        row = {
            "name": setup["name"], "corner": corner, "design_kohm": design / 1e3,
            "rin_kohm": base["rin"] / 1e3, "cin_pf": base["cin"] * 1e12,
            "rin_shift_pct": 100 * max(abs(plus["rin"] / base["rin"] - 1), abs(minus["rin"] / base["rin"] - 1)),
            "ked": ked10, "ked20": ked20, "square_law": ked20 / ked10,
            "settled": int(settled), "settle_pct": 100 * settle,
            "bw_khz": bw / 1e3,
            "h100k": gains[0][1],
            **well_currents(base),
            "vgs_n": setup["vgs_n"], "vsg_p": setup["vsg_p"], "sum": setup["vgs_n"] + setup["vsg_p"],
            "margin": vdd - 2 * RAIL_MARGIN - setup["vgs_n"] - setup["vsg_p"],
            "noise_nv": noise0 * 1e9,
            "noise_shift_pct": 100 * max(abs(noise_plus / noise0 - 1), abs(noise_minus / noise0 - 1)),
            "noise_ref_nv": math.sqrt(hand.noise_reference(base["rin"], STAGES, temp)) * 1e9,
            "cnode_ff": base["cnode"] * 1e15,
            "time_rf_s": max(timings["rf"]), "time_conv_s": max(timings["conv"]),
            "time_am_s": max(timings["am"]),
        }
        # the hand figures are compared where the lines are the design's, never at the limits
        hand_figures = {"rin_hand_kohm": math.nan, "ked_hand": math.nan, "ked_swing": math.nan,
                        "bw_plan_khz": math.nan,
                        "bw_ladder_khz": math.nan, "noise_chain_nv": math.nan}
        if settled:
            hand_figures = {
                "rin_hand_kohm": hand.rin(r, STAGES, cx, base["cnode"]) / 1e3,
                "ked_hand": hand.ked(STAGES, temp, setup["nn"], setup["np"], cx, base["cnode"]),
                "ked_swing": hand.ked(STAGES, temp, setup["nn"], setup["np"],
                                      source_share=shares["share_x"], gate_share=shares["share_g"]),
                "bw_plan_khz": hand.bandwidth(r, STAGES, cx, base["cnode"]) / 1e3,
                "bw_ladder_khz": hand.ladder_bandwidth(r, STAGES, cx, base["cnode"], CLOAD) / 1e3,
                "noise_chain_nv": math.sqrt(hand.noise_chain(r, STAGES, temp)) * 1e9,
            }
        row.update(hand_figures)
        row.update(shares)
        rows.append(row)
    return rows


def well_allowance(corner):
    """Well current the bias row leaves at a corner, in nA."""
    celsius, res, _ = hand.CORNERS[corner]
    scale = hand.iref(hand.kelvin(celsius), res) / hand.iref(hand.ROOM)
    return (IBIAS_MAX - BLOCK_AT_TT * scale) * 1e9


def read_sweep(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    rows = []
    with path.open() as handle:
        for index, row in enumerate(csv.DictReader(handle), 2):
            try:
                rows.append({key: value if key == "corner" else float(value) for key, value in row.items()})
            except (TypeError, ValueError):
                raise TableError(f"{path}:{index}: not a number") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def candidate_key(row):
    return (row["l"], row["wn"], row["wp"], row["cx_pf"])


def pick_bias(options, corner):
    """Least forward bias that closes the gate budget within the well allowance, else the
    bias with the best budget margin (an open corner)."""
    options = sorted(options, key=lambda row: row["fb"])
    need = GATE_MARGIN if corner in CLOSING else 0.0
    allowance = well_allowance(corner)
    for row in options:
        if row["margin"] >= need and row["iwell_na"] <= allowance:
            return row, True
    allowed = [row for row in options if row["iwell_na"] <= allowance] or options
    return max(allowed, key=lambda row: row["margin"]), False


def row_margins(row):
    bw = row["bw_ladder_khz"] * BW_CALIBRATION
    return {
        "ked": row["ked"] / LIMITS["ked"] - 1,
        "cin": 1 - row["cin_pf"] / LIMITS["cin_pf"],
        "bw": bw / LIMITS["bw_khz"] - 1,
    }


def assess(rows_by_corner):
    """Bias, margins and verdict of one candidate over every corner."""
    result = {"corners": {}, "feasible": True, "why": []}
    for corner in hand.CORNERS:
        row, closed = pick_bias(rows_by_corner[corner], corner)
        margins = row_margins(row)
        passes = closed and min(margins.values()) >= 0 and min(row["vgs_n"], row["vsg_p"]) >= -PAST_VCM
        result["corners"][corner] = {"row": row, "closed": closed, "margins": margins, "passes": passes}
        if corner in CLOSING:
            if not closed:
                result["why"].append(f"{corner} gate budget")
            for name, value in margins.items():
                if value < 0:
                    result["why"].append(f"{corner} {name}")
            if min(row["vgs_n"], row["vsg_p"]) < -PAST_VCM:
                result["why"].append(f"{corner} line past VCM")
    low = max(result["corners"][c]["row"]["vcm_low"] for c in CLOSING)
    high = min(result["corners"][c]["row"]["vcm_high"] for c in CLOSING)
    result["vcm"] = (low, high)
    if low > high:
        result["why"].append("no common VCM")
    result["feasible"] = not result["why"]
    result["score"] = min(min(result["corners"][c]["margins"].values()) for c in CLOSING)
    result["cold"] = min(result["corners"][c]["row"]["margin"] for c in hand.CORNERS if c not in CLOSING)
    result["passing"] = sum(entry["passes"] for entry in result["corners"].values())
    return result


def rank_key(result):
    """Margin on every row at tt and both hot corners first, then the most corners that pass,
    then the larger least margin, then the cold corners' gate budget."""
    return (result["score"] >= MARGIN_WANTED, result["passing"], result["score"], result["cold"])


def choose(rows):
    usable = [row for row in rows if row["converged"] == 1]
    grouped = {}
    for row in usable:
        grouped.setdefault(candidate_key(row), {}).setdefault(row["corner"], []).append(row)
    keys = {candidate_key(row) for row in rows}
    assessed = []
    for key in sorted(keys):
        by_corner = grouped.get(key, {})
        missing = [corner for corner in hand.CORNERS if corner not in by_corner]
        if missing:
            # every search at these corners stopped short of its target
            assessed.append((key, {"feasible": False, "why": [f"no converged row at {', '.join(missing)}"]}))
            continue
        assessed.append((key, assess(by_corner)))
    feasible = [item for item in assessed if item[1]["feasible"]]
    if not feasible:
        raise TableError("no candidate closes tt, ss_hot and ff_hot")
    ranked = sorted(feasible, key=lambda item: rank_key(item[1]), reverse=True)
    return ranked, assessed, len(rows) - len(usable)


def attempts(rows, ranked, corner):
    """Two of the three ways to close an open cold corner, from the chosen candidate: the widest
    devices of its length within C_in, and the next larger C_X. Each comes with its row at the
    corner, the bias with the best gate budget, and a note where it breaks another row."""
    chosen_key = ranked[0][0]
    by_key = {}
    for row in rows:
        if row["converged"] == 1:
            by_key.setdefault(candidate_key(row), []).append(row)

    def best_at_corner(key):
        options = [row for row in by_key[key] if row["corner"] == corner
                   and row["iwell_na"] <= well_allowance(corner)]
        return max(options, key=lambda row: row["margin"]) if options else None

    found = []
    wider = [key for key in by_key if key[0] == chosen_key[0] and key[1] >= chosen_key[1]
             and key[2] >= chosen_key[2] and key != chosen_key
             and max(row["cin_pf"] for row in by_key[key]) <= LIMITS["cin_pf"]]
    if wider:
        key = max(wider, key=lambda key: (key[1] + key[2], -abs(key[3] - chosen_key[3])))
        found.append(("wider devices within C_in", key, best_at_corner(key), ""))
    larger = sorted(key for key in by_key if key[:3] == chosen_key[:3] and key[3] > chosen_key[3])
    if larger:
        key = larger[0]
        bw = min(row["bw_ladder_khz"] for row in by_key[key] if row["corner"] in CLOSING) * BW_CALIBRATION
        note = "" if bw >= LIMITS["bw_khz"] else f"bandwidth {bw:.0f} kHz at a closing corner"
        found.append(("more C_X", key, best_at_corner(key), note))
    return [item for item in found if item[2] is not None]


def choice_rows(ranked):
    rows = []
    for rank, (key, result) in enumerate(ranked, 1):
        for corner, entry in result["corners"].items():
            row = entry["row"]
            rows.append({"rank": rank, "l": key[0], "wn": key[1], "wp": key[2], "cx_pf": key[3],
                         "score": result["score"], "vcm_low": result["vcm"][0], "vcm_high": result["vcm"][1],
                         "passing": result["passing"],
                         "corner": corner, "fb": row["fb"], "closed": int(entry["closed"]),
                         "passes": int(entry["passes"]),
                         "vgs_n": row["vgs_n"], "vsg_p": row["vsg_p"], "margin": row["margin"],
                         "ked": row["ked"], "cin_pf": row["cin_pf"],
                         "bw_khz": row["bw_ladder_khz"] * BW_CALIBRATION,
                         "iwell_na": row["iwell_na"], "design_kohm": row["design_kohm"]})
    return rows


def design_points(ranked):
    """The chosen candidate, then the best of every other C_X and every other L, each once."""
    chosen_key, chosen = ranked[0]
    points = [("chosen", chosen_key, chosen)]
    for index, label in ((3, "cx"), (0, "l")):
        seen = {chosen_key[index]}
        for key, result in ranked[1:]:
            if key[index] in seen:
                continue
            seen.add(key[index])
            if all(key != listed for _, listed, _ in points):
                points.append((f"{label}{key[index]:g}", key, result))
    return points


def loop_limits(corner, vcm):
    """Most drive the loops can give each line at a fixed VCM: 10 mV inside its rail."""
    _, _, vdd = hand.CORNERS[corner]
    return vdd - RAIL_MARGIN - vcm, vcm - RAIL_MARGIN


def clamp_lines(row, vcm):
    """Lines a corner gets from the loops at a fixed VCM: what it needs, within the loop's range."""
    most_n, most_p = loop_limits(row["corner"], vcm)
    vgs_n = max(-PAST_VCM, min(row["vgs_n"], most_n))
    vsg_p = max(-PAST_VCM, min(row["vsg_p"], most_p))
    return vgs_n, vsg_p


def points_text(points):
    lines = ["# design points of the sizing study, written by tables.py choose"]
    for name, key, result in points:
        vcm = sum(result["vcm"]) / 2
        for corner, entry in result["corners"].items():
            row = entry["row"]
            vgs_n, vsg_p = clamp_lines(row, vcm)
            target = f"$(RUN)/point/{name}/{corner}/run.log"
            lines.append(f"POINTS += {target}")
            lines.append(f"{target}: POINT = {key[0]:g} {key[1]:g} {key[2]:g} {row['fb']:g} "
                         f"{key[3]:g}p {vgs_n:.5f} {vsg_p:.5f} {vcm:.5f}")
    return "\n".join(lines) + "\n"


def attempt_text(rows, ranked, cold_bias):
    """Make fragment for the open cold corners of the chosen candidate: its forward-bias runs,
    and one point run for each attempt, with the lines at the loops' limits."""
    chosen_key, chosen = ranked[0]
    vcm = sum(chosen["vcm"]) / 2
    lines = ["# attempts at the open cold corners, written by tables.py choose"]
    for corner, entry in chosen["corners"].items():
        if entry["closed"]:
            continue
        size = f"l{chosen_key[0]:g}_n{chosen_key[1]:g}_p{chosen_key[2]:g}"
        lines.append(f"COLDBIAS += $(RUN)/coldbias/{corner}/{size}/run.log")
        labels = {"wider devices within C_in": "try-wide", "more C_X": "try-cx"}
        tries = [(labels[name], key, row["fb"]) for name, key, row, _ in attempts(rows, ranked, corner)]
        tries.append(("try-bias", chosen_key, cold_bias))
        vgs_n, vsg_p = loop_limits(corner, vcm)
        for name, key, fb in tries:
            target = f"$(RUN)/point/{name}/{corner}/run.log"
            lines.append(f"POINTS += {target}")
            lines.append(f"{target}: POINT = {key[0]:g} {key[1]:g} {key[2]:g} {fb:g} "
                         f"{key[3]:g}p {vgs_n:.5f} {vsg_p:.5f} {vcm:.5f}")
    return "\n".join(lines) + "\n"


def rectify_rows(path):
    """Rectified shift of one nfet from its DC curves (5 mV on gate and source, 27 C) against
    (2 + n) / (2 n Vt) <v^2> with the device's own n."""
    records = read_log(path, {"rectify"})
    if not records:
        raise TableError(f"{path}: no rectify lines")
    vt = hand.thermal_voltage(hand.ROOM)
    rows = []
    for record in records:
        law = (2 + record["n"]) / (2 * record["n"] * vt) * (5e-3 ** 2 / 2)
        rows.append({"l": record["l"], "n": record["n"], "shift_mv": record["shift"] * 1e3,
                     "law_mv": law * 1e3, "ratio": record["shift"] / law})
    return rows


def channel_rows(path):
    records = read_log(path, {"channel"})
    if sorted(record["device"] for record in records) != ["nfet", "pfet"]:
        raise TableError(f"{path}: expected one nfet and one pfet line")
    return [{"device": r["device"], "rds_kohm": r["rds"] / 1e3, "rnoise_kohm": r["rnoise"] / 1e3,
             "ratio": r["rnoise"] / r["rds"]} for r in records]


def cold_rows(rows, bias_rows):
    """Gate budget of the chosen point and of each attempt at every open cold corner."""
    ranked, _, _ = choose(rows)
    chosen_key, chosen = ranked[0]
    out = []
    for corner, entry in chosen["corners"].items():
        if entry["closed"]:
            continue
        trials = [("chosen point", chosen_key, entry["row"], "")] + attempts(rows, ranked, corner)
        more = [row for row in bias_rows if candidate_key(row) == chosen_key and row["corner"] == corner
                and row["converged"] == 1 and row["iwell_na"] <= well_allowance(corner)]
        if not more:
            raise TableError(f"no forward-bias run at {corner} for the chosen size")
        trials.append(("more forward body bias", chosen_key, max(more, key=lambda row: row["margin"]), ""))
        for name, key, row, note in trials:
            out.append({"corner": corner, "attempt": name, "l": key[0], "wn": key[1], "wp": key[2],
                        "cx_pf": key[3], "fb": row["fb"], "sum": row["sum"], "margin": row["margin"],
                        "cin_pf": row["cin_pf"], "ked": row["ked"], "iwell_na": row["iwell_na"],
                        "note": note})
    return out


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["sweep", "point", "choose", "rectify", "channel", "cold"])
    parser.add_argument("--fb", default="")
    parser.add_argument("--cx", default="")
    parser.add_argument("--points", help="choose: write the design points as a make fragment")
    parser.add_argument("--bias", help="cold: the forward-bias runs at the open cold corners")
    parser.add_argument("--cold-bias", type=float, default=0.4, help="choose: forward bias of the bias attempt")
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.mode == "sweep":
            fbs = [number(text, "--fb") for text in args.fb.split()]
            cxs = [number(text, "--cx") for text in args.cx.split()]
            if not fbs or not cxs:
                raise TableError("--fb and --cx must name the grid")
            rows = sweep_rows(args.logs, fbs, cxs)
        elif args.mode == "cold":
            if not args.bias:
                raise TableError("cold needs --bias")
            rows = cold_rows([row for path in args.logs for row in read_sweep(path)], read_sweep(args.bias))
        elif args.mode == "channel":
            rows = channel_rows(args.logs[0])
        elif args.mode == "rectify":
            rows = rectify_rows(args.logs[0])
        elif args.mode == "point":
            rows = point_rows(args.logs)
        else:
            ranked, assessed, dropped = choose([row for path in args.logs for row in read_sweep(path)])
            rows = choice_rows(ranked)
            print(f"# {len(ranked)} of {len(assessed)} candidates close {', '.join(CLOSING)}; "
                  f"{dropped} unconverged rows left out", file=sys.stderr)
            if args.points:
                everything = [row for path in args.logs for row in read_sweep(path)]
                pathlib.Path(args.points).write_text(
                    points_text(design_points(ranked)) + attempt_text(everything, ranked, args.cold_bias))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    write_csv(rows, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
