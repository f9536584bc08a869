"""Model bench: block runs give the model's parameters at the signoff corner,
then the model and the transistor channel run the same frames."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "model")
FRAME_DECKS = ["accuracy"]
BLOCK_DECKS = ["core_a", "core_b", "core_c", "outmirror", "decide", "reject"]
HALF_PERIOD_S = 125e-9


# DECKS

def read_text(path):
    with open(path) as handle:
        return handle.read()


def inline(path, dropped):
    """Text of a deck with its relative includes expanded, $ROOT resolved and
    the listed cell files left out (signoff's netlist holds those cells)."""
    lines = []
    folder = os.path.dirname(path)
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                target = os.path.normpath(os.path.join(folder, match.group(1)))
                if os.path.basename(target) in dropped:
                    continue
                lines.extend(inline(target, dropped))
            else:
                # ngspice lowercases a model's path, so the sequencer is run
                # from a copy in the run folder, as signoff runs it
                line = line.replace("$ROOT/build/ermine_seq", "./ermine_seq")
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def compose(source, run_dir, name, also_dropped=()):
    """Deck in run_dir: the source's title, signoff's header and netlist, then
    the rest of the source with its fixtures inlined."""
    dropped = {f"{cell}.spice" for cell in
               ["pixel", "colmem", "wta", "rank_core", "decide", "outmirror", "wta2", "reject", "bias"]}
    dropped |= set(also_dropped)
    body = inline(source, dropped)
    fixtures = []
    if os.path.dirname(source).endswith("blocks"):
        for fixture in ["column.sp", "readout.sp"]:
            fixtures.extend(inline(os.path.join(ROOT, "benches", "fixtures", fixture), dropped))
    deck = [body[0],
            f".include {os.environ['SIGNOFF_HEADER']}\n",
            f".include {os.environ['SIGNOFF_NETLIST']}\n"]
    deck += kit_cells("".join(fixtures + body)) + fixtures + body[1:]
    if any("./ermine_seq" in line for line in deck):
        shutil.copy(os.path.join(ROOT, "build", "ermine_seq"), os.path.join(run_dir, "ermine_seq"))
    path = os.path.join(run_dir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.writelines(deck)
    return path


def kit_cells(text):
    """Subcircuits of the kit's standard cells that a deck instantiates."""
    names = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                           "sky130_fd_sc_hd.spice")
    lines = []
    keep = False
    with open(library) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                keep = match.group(1) in names
            if keep:
                lines.append(line)
            if re.match(r"\.ends", line, re.IGNORECASE):
                keep = False
    found = {re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE).group(1)
             for line in lines if line.lower().startswith(".subckt")}
    if found != names:
        raise MeasureError(f"kit cells not found: {sorted(names - found)}")
    return lines


def run_deck(deck, run_dir, name):
    log = os.path.join(run_dir, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=900)
    text = read_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error:|simulation\(s\) aborted|[Ff]atal|Unable to open", text,
                                           re.MULTILINE):
        raise MeasureError(f"{name}: ngspice failed, see {log}")
    return text


# PARAMETERS FROM THE BLOCK RUNS

def core_parameters(run_dir):
    tables = {}
    for name in "abc":
        tables[name] = measure.read_table(os.path.join(run_dir, f"core_{name}.txt"))

    def current_ua(name, vector, at):
        table = tables[name]
        return measure.value_at(measure.column(table, "time"), measure.column(table, vector), at) * 1e6

    def waveform(name, vector):
        return measure.column(tables[name], "time"), measure.column(tables[name], vector)

    # vi* read the current that iwout sinks as negative
    for name in "abc":
        vector = f"i(vi{name})"
        tables[name][vector] = [-value for value in measure.column(tables[name], vector)]

    params = {}
    reads = [1.1e-6, 1.6e-6, 2.1e-6, 2.6e-6]
    levels_a = [20.0, 14.0, 8.0, 2.0]          # winners of set a: columns 3 2 1 0
    levels_b = [20.0, 14.0, 8.0, 2.0]          # winners of set b: columns 0 1 2 3
    points = {column: [] for column in range(4)}
    for step, at in enumerate(reads):
        points[3 - step].append((levels_a[step], current_ua("a", "i(via)", at)))
        points[step].append((levels_b[step], current_ua("b", "i(vib)", at)))
    for column in range(4):
        gain, offset = measure.line_through(*points[column])
        params[f"mem_gain{column}"] = gain
        params[f"mem_offset{column}_ua"] = offset

    # droop of the last 2 uA winner over 1.5 us, both sets
    drift = []
    for name in "ab":
        vector = f"i(vi{name})"
        drift.append((current_ua(name, vector, 4.1e-6) - current_ua(name, vector, 2.6e-6)) / 1.5)
    params["droop_ua_per_us"] = max(drift, key=abs)

    # floor cell, every column excluded
    # The floor node climbs from ground after the last exclusion and wins in
    # about 0.7 us at slow_cold, so it is read 1.375 us after it, and must not
    # move by 1% over the 0.5 us before.
    floors = [measure.settled_value(*waveform(name, f"i(vi{name})"), 5.6e-6, 5.1e-6, 0.01) * 1e6
              for name in "ab"]
    params["floor_ua"] = sum(floors) / len(floors)

    # re-resolution after each exclusion of set a
    taus = []
    for edge, settled in [(1.225e-6, 1.6e-6), (1.725e-6, 2.1e-6), (2.225e-6, 2.6e-6)]:
        taus.append(measure.settling_tau(*waveform("a", "i(via)"), edge, settled))
    params["tau_wta_ns"] = max(taus) * 1e9

    # sampling: the 2 uA column line of each set from the start of smp
    taus = []
    for name, vector in [("a", "v(cola0)"), ("b", "v(colb3)")]:
        taus.append(measure.settling_tau(*waveform(name, vector), 0.1e-6, 0.6e-6))
    params["tau_sample_ns"] = max(taus) * 1e9

    # tail split: 10.1 against 10.0 uA, then the lone 10 uA winner
    near = current_ua("c", "i(vsc1)", 1.1e-6)
    lead = current_ua("c", "i(vsc0)", 1.1e-6)
    full = current_ua("c", "i(vsc1)", 1.6e-6)
    if not 0 < near < lead:
        raise MeasureError("near-tie follower currents out of order")
    params["band_frac"] = (0.1 / math.log(lead / near)) / 10.0
    return params, full


def decide_parameters(run_dir, full_ua):
    table = measure.read_table(os.path.join(run_dir, "decide.txt"))
    sweep = measure.column(table, next(name for name in table if name != "v(dhi0)" and name != "v(dlo0)"))
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    high = measure.crossing(sweep, measure.column(table, "v(dhi0)"), supply / 2, rising=True) * 1e6
    low = measure.crossing(sweep, measure.column(table, "v(dlo0)"), supply / 2, rising=True) * 1e6
    if not 0 < low < high < full_ua:
        raise MeasureError("decision thresholds out of order")
    return {"hi_share": high / full_ua, "lo_share": low / full_ua}


def outmirror_parameters(run_dir):
    table = measure.read_table(os.path.join(run_dir, "outmirror.txt"))
    time = measure.column(table, "time")

    def current_ua(vector, at):
        return measure.value_at(time, measure.column(table, vector), at) * 1e6

    params = {}
    windows = [0.35e-6, 0.85e-6, 1.35e-6, 1.85e-6]
    for rank in range(4):
        first = (current_ua("i(vin)", windows[rank] - 5e-9), current_ua(f"i(vo{rank})", 1.95e-6))
        second = (current_ua("i(vin)", windows[rank] + 2e-6 - 5e-9), current_ua(f"i(vo{rank})", 3.95e-6))
        gain, offset = measure.line_through(first, second)
        params[f"out_gain{rank}"] = gain
        params[f"out_offset{rank}_ua"] = offset
    params["tau_out_ns"] = measure.settling_tau(time, measure.column(table, "i(vo0)"), 2.1e-6, 2.345e-6) * 1e9

    # copies for the rejection pair against the pin copy, frame 2 (rank 0 at
    # 20 uA, rank 1 at 14 uA)
    copies = {
        "abs": current_ua("i(voa)", 3.95e-6) / current_ua("i(vo0)", 3.95e-6),
        "rel0": current_ua("i(vor0)", 3.95e-6) / current_ua("i(vo0)", 3.95e-6),
        "rel1": current_ua("i(vor1)", 3.95e-6) / current_ua("i(vo1)", 3.95e-6),
    }
    return params, copies


def reject_parameters(run_dir, copies):
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    absolute = measure.read_table(os.path.join(run_dir, "reject_abs.txt"))
    sweep = measure.column(absolute, next(name for name in absolute if name != "v(vt0)"))
    flip_abs = measure.crossing(sweep, measure.column(absolute, "v(vt0)"), supply / 2, rising=False) * 1e6
    relative = measure.read_table(os.path.join(run_dir, "reject_rel.txt"))
    sweep = measure.column(relative, next(name for name in relative if name != "v(vt1)"))
    flip_rel = measure.crossing(sweep, measure.column(relative, "v(vt1)"), supply / 2, rising=False) * 1e6

    # vt0 while abs copy < flip_abs (5 uA pin); vt1 while rel0 copy - 8 uA < flip_rel - 8
    abs_gain = copies["abs"] * 5.0 / flip_abs
    rel_gain = 0.5 * (copies["rel0"] + copies["rel1"])
    rel_offset = 2.0 - (flip_rel - 8.0) / rel_gain
    return {"abs_gain": abs_gain, "abs_offset_ua": 0.0, "rel_offset_ua": rel_offset}


def write_params(path, params, corner):
    order = ([f"mem_gain{k}" for k in range(4)] + [f"mem_offset{k}_ua" for k in range(4)]
             + ["tau_sample_ns", "droop_ua_per_us", "floor_ua", "band_frac", "hi_share", "lo_share",
                "tau_wta_ns"]
             + [f"out_gain{k}" for k in range(4)] + [f"out_offset{k}_ua" for k in range(4)]
             + ["tau_out_ns", "abs_gain", "abs_offset_ua", "rel_offset_ua"])
    with open(path, "w") as handle:
        handle.write(f"# Generated by model/model_bench.py from block runs at {corner}\n")
        for name in order:
            handle.write(f"{name} {params[name]:.6g}\n")


# FRAMES

def pwl_value(text, at):
    """Value of an ngspice pwl list (time value pairs, SI suffixes) at a time."""
    numbers = [si(field) for field in text.replace("(", " ").replace(")", " ").split()]
    times, values = numbers[0::2], numbers[1::2]
    if at >= times[-1]:
        return values[-1]
    return measure.value_at(times, values, at)


def si(field):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", field)
    if not match:
        raise MeasureError(f"not a number: {field}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def deck_frames(path, count):
    """Frames of a channel deck: currents 1 us into each frame and h from the
    h pins at the frame's first clock rise (frames every 3 us from 1 us)."""
    text = read_text(path).replace("\n+", " ")
    sources = {}
    for name in ["ipd0", "ipd1", "ipd2", "ipd3", "vh1", "vh0"]:
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(pwl\([^)]*\)|\S+)", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{path}: no source {name}")
        sources[name] = match.group(1)
    it0 = float(re.search(r"it0_ua\s*=\s*([0-9.]+)", text).group(1))
    it1 = float(re.search(r"it1_ua\s*=\s*([0-9.]+)", text).group(1))

    def level(name, at):
        source = sources[name].replace("{vdd}", "1")
        if source.lower().startswith("pwl"):
            return pwl_value(source[3:], at)
        return si(source)

    frames = []
    for frame in range(count):
        start = 1e-6 + 3e-6 * frame
        currents = [level(f"ipd{k}", start + 1e-6) * 1e6 for k in range(4)]
        code = 2 * (level("vh1", start) > 0.5) + (level("vh0", start) > 0.5)
        frames.append([code + 1] + currents + [it0, it1])
    return frames


def transistor_frames(log_text):
    """Per frame, out_ua of the four ranks from the deck's echo lines."""
    outputs = {}
    for match in re.finditer(r"frame (\d+) .*?out_ua ([-0-9.e+]+) ([-0-9.e+]+) ([-0-9.e+]+) ([-0-9.e+]+)",
                             log_text):
        outputs[int(match.group(1))] = [float(value) for value in match.groups()[1:]]
    codes = {}
    for match in re.finditer(r"frame (\d+) codes (\d) (\d) (\d) (\d) valid (\d) (\d) (\d) (\d)", log_text):
        values = [int(value) for value in match.groups()[1:]]
        codes[int(match.group(1))] = (values[:4], values[4:])
    return outputs, codes


def model_frames(params, frames, run_dir, name):
    frames_path = os.path.join(run_dir, f"{name}.frames")
    with open(frames_path, "w") as handle:
        for frame in frames:
            handle.write(" ".join(f"{value:g}" for value in frame) + "\n")
    out_dir = os.path.join(run_dir, f"model_{name}")
    result = subprocess.run(["sh", os.path.join(MODEL, "run_frames.sh"), params, frames_path, out_dir],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise MeasureError(f"model frames {name} failed: {result.stdout[-500:]} {result.stderr[-500:]}")
    rows = {}
    pattern = (r"frame (\d+) codes (\d) (\d) (\d) (\d) valid (\d) (\d) (\d) (\d) "
               r"out_ua ([-0-9.e+]+) ([-0-9.e+]+) ([-0-9.e+]+) ([-0-9.e+]+)")
    for match in re.finditer(pattern, result.stdout):
        values = match.groups()
        rows[int(values[0])] = ([int(v) for v in values[1:5]], [int(v) for v in values[5:9]],
                                [float(v) for v in values[9:13]])
    if len(rows) != len(frames):
        raise MeasureError(f"model frames {name}: {len(rows)} of {len(frames)} frames read")
    return rows


def expected_ranks(frame):
    """Inputs of ranks 0 to h-1, largest first; columns above the floor only."""
    lit = sorted((current for current in frame[1:5] if current >= 2.0), reverse=True)
    return lit[:frame[0]]


def sweep_frames():
    """2 to 20 uA in 0.5 uA steps, four levels a frame, every level in every
    column."""
    levels = [2.0 + 0.5 * step for step in range(37)]
    frames = []
    for frame in range(37):
        frames.append([4] + [levels[(frame + 9 * column) % 37] for column in range(4)] + [5.0, 2.0])
    return frames


# BENCH

def main(sweep_only=False):
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model_bench")
    os.makedirs(run_dir, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    jobs = []
    for name in BLOCK_DECKS:
        jobs.append((compose(os.path.join(MODEL, "blocks", f"{name}.sp"), run_dir, name), name))
    frame_decks = [] if sweep_only else FRAME_DECKS
    for name in frame_decks:
        jobs.append((compose(os.path.join(ROOT, "benches", f"{name}.sp"), run_dir, name), name))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        logs = dict(zip([name for _, name in jobs],
                        pool.map(lambda job: run_deck(job[0], run_dir, job[1]), jobs)))

    params, full_ua = core_parameters(run_dir)
    params.update(decide_parameters(run_dir, full_ua))
    mirror, copies = outmirror_parameters(run_dir)
    params.update(mirror)
    params.update(reject_parameters(run_dir, copies))
    params_path = os.path.join(run_dir, "params.txt")
    write_params(params_path, params, corner)
    for name in sorted(params):
        print(f"param {name} {params[name]:.6g}")

    # model against transistors, same frames
    differences = []
    mismatches = 0
    for name in frame_decks:
        deck = os.path.join(ROOT, "benches", f"{name}.sp")
        outputs, codes = transistor_frames(logs[name])
        frames = deck_frames(deck, len(outputs))
        rows = model_frames(params_path, frames, run_dir, name)
        for frame, transistor in outputs.items():
            model_codes, model_valid, model_out = rows[frame]
            ranks = len(expected_ranks(frames[frame]))
            if frame in codes:
                if codes[frame][1] != model_valid or codes[frame][0][:ranks] != model_codes[:ranks]:
                    mismatches += 1
            for rank in range(ranks):
                differences.append((model_out[rank], transistor[rank]))
            print(f"{name} frame {frame} transistor {transistor} model {model_out}")
    if not sweep_only:
        agreement = measure.worst_error(differences) if mismatches == 0 else 1e3
        print(f"code_mismatches = {mismatches}")
        print(f"agreement_ua = {agreement:.4f}")

    # model alone over 2 to 20 uA
    frames = sweep_frames()
    rows = model_frames(params_path, frames, run_dir, "sweep")
    pairs = []
    for frame, values in rows.items():
        expected = expected_ranks(frames[frame])
        for rank, current in enumerate(expected):
            pairs.append((values[2][rank], current))
    print(f"model_error_ua = {measure.worst_error(pairs):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sweep_only="--sweep-only" in sys.argv[1:]))
    except (MeasureError, OSError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
