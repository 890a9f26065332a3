# =============================================================================
# characterise.py   Block simulations that give the model its parameters
# =============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ampwell import restart

from . import spectrum
from .loop import BOLTZMANN

DECKS = Path(__file__).resolve().parent / "decks"

PERIOD_NS = 390.625

# The clock generator's own bench, run here on the sign-off netlist
CLOCK_BENCH = "bench/clkgen.sp"
# D must stand this long before the DAC switches close
DAC_SETUP_NS = 30.0

OVERDRIVES_MV = (0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
PRIME_MV = 50.0
CUT_WINDOW_NS = 5.0

# OTA gain is held over the swing that each integrator uses at the peak.
GAIN_SWING_V = {1: 0.56, 2: 0.44}


class CharacterisationError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Run environment
# -----------------------------------------------------------------------------

def environment():
    """What signoff hands a command bench: run folder, header, netlist and corner."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError(f"not run by signoff: {', '.join(missing)} not set")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "root": Path.cwd(),
    }


def prepare(folder):
    """The kit's start-up file in the run folder, on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise CharacterisationError(f"no ngspice start-up file at {kit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
BAD = re.compile(r"^\s*error|timestep too small|aborted|=\s*-?nan\b", re.IGNORECASE)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise CharacterisationError(f"deck placeholders left unfilled: {', '.join(sorted(set(left)))}")
    return text


def ngspice(folder, name, text, cost):
    """Run one deck in batch mode in folder; its log is NAME.log. Returns its echoed figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder))
    before = child_cpu_seconds()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    cost["cpu_s"] = cost.get("cpu_s", 0.0) + child_cpu_seconds() - before
    output = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice exited {result.returncode} on {deck}")
    for line in output.splitlines():
        if BAD.search(line):
            raise CharacterisationError(f"{deck.name}: {line.strip()}")
    # A deck that ends with 'rusage all' gives the circuit's total over every
    # analysis; a deck that resets its circuit prints each transient's own.
    totals = re.findall(r"Total iterations = (\d+)", output)
    each = re.findall(r"Transient iterations = (\d+)", output)
    if not totals and not each:
        raise CharacterisationError(f"{deck.name} printed no Newton iteration count")
    cost["newton"] = cost.get("newton", 0) + (int(totals[-1]) if totals else sum(int(x) for x in each))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_table(path, minimum_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    if len(lines) < 1 + minimum_rows:
        raise CharacterisationError(f"{path}: fewer than {minimum_rows} rows")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise CharacterisationError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CharacterisationError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def figure(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise CharacterisationError(f"{deck} gave no {name}")
    return figures[name]


# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

def subcircuits(text):
    """Each .subckt of a netlist by name, as its lines without comments."""
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            name, body = words[1].lower(), []
        if name is not None:
            body.append(line.rstrip())
            if words[0].lower() == ".ends":
                found[name] = body
                name = None
    return found


CAPACITOR = re.compile(r"^(XC[SF][PN])\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


def capacitor_sizes(root):
    """w and l of Cs and Cf in each integrator level; both sides must match."""
    path = Path(root) / "ip/integrator.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from error
    sizes, sides = {}, {}
    levels = subcircuits(text)
    for level in ("integ1", "integ2"):
        for line in levels.get(level, []):
            match = CAPACITOR.match(line.strip())
            if not match:
                continue
            key = f"{match.group(1)[2].lower()}{level[-1]}"
            sides.setdefault(key, set()).add(match.group(1)[3].lower())
            size = (match.group(2), match.group(3))
            if sizes.setdefault(key, size) != size:
                raise CharacterisationError(f"{path}: the two sides of C{key} differ")
    for key in ("s1", "f1", "s2", "f2"):
        if sides.get(key) != {"p", "n"}:
            raise CharacterisationError(f"{path}: C{key} is not a cap_cmim on both sides")
    return sizes


# -----------------------------------------------------------------------------
# OTA
# -----------------------------------------------------------------------------

def rising_part(vod, vid):
    """The sweep points in order of input, kept where the output still rises."""
    order = np.argsort(vid)
    vod, vid = vod[order], vid[order]
    keep = [0]
    for k in range(1, vod.size):
        if vod[k] > vod[keep[-1]] + 1e-7 and vid[k] > vid[keep[-1]]:
            keep.append(k)
    return vod[keep], vid[keep]


def lowest_gain_db(vod, vid, swing):
    if vod[0] > -swing or vod[-1] < swing:
        raise CharacterisationError(f"the OTA does not reach +/-{swing} V differential")
    gain = np.diff(vod) / np.diff(vid)
    middle = (vod[1:] + vod[:-1]) / 2
    inside = np.abs(middle) <= swing
    return float(20 * np.log10(np.min(gain[inside])))


# The plates' step raises the differential output at 20 ns and lowers it at
# 220 ns.
STEP_EDGES_NS = (20.0, 220.0)
STEP_DIRECTIONS = (1.0, -1.0)
STEP_INPUT_V = 1.0


def step_response(time, output, ratio, window=195e-9, kick=15e-9):
    """Feedthrough share and differential slew rate (V/us) of the stepped OTA, worse of both steps.

    The plates' step first moves the outputs the other way through Cs and
    Cf, by the feedthrough share of the step, and the OTA then slews back
    past the start. The slew rate is read from 30% to 70% of that path
    towards the settled level, which is ratio times the input step. An
    output that never gets that far gives its average over the window.
    """
    feedthrough, rates = [], []
    for edge, direction in zip(STEP_EDGES_NS, STEP_DIRECTIONS):
        begin = edge * 1e-9
        before = np.interp(begin - 1e-9, time, output)
        final = before + direction * ratio * STEP_INPUT_V
        early = (time >= begin) & (time <= begin + kick)
        lowest = int(np.argmin(direction * output[early]))
        start_time, start = time[early][lowest], output[early][lowest]
        feedthrough.append((start - before) / (final - before))
        path = (time >= start_time) & (time <= begin + window)
        t, w = time[path], direction * (output[path] - start)
        span = direction * (final - start)
        low, high = 0.3 * span, 0.7 * span
        if w.max() >= high:
            t30 = np.interp(low, np.maximum.accumulate(w), t)
            t70 = np.interp(high, np.maximum.accumulate(w), t)
            rates.append(0.4 * span / (t70 - t30) / 1e6)
        else:
            rates.append(w[-1] / (t[-1] - t[0]) / 1e6)
    if min(rates) <= 0:
        raise CharacterisationError("the OTA output does not slew towards its settled level")
    return min(feedthrough), min(rates)


def band_noise(frequency, density, white, ugf_mhz, feedback, samples=spectrum.SAMPLES, osr=spectrum.OSR,
               clock=1e9 / PERIOD_NS):
    """In-band input noise power of OTA 1, in V^2: an estimate.

    The part above the white floor is taken as it falls in the band. The
    white part is sampled at the end of each integrating phase, with the
    closed-loop noise bandwidth, and folds evenly over the Nyquist band.
    """
    low = spectrum.DC_BINS * clock / samples
    high = clock / (2 * osr)
    if frequency[0] > low or frequency[-1] < high:
        raise CharacterisationError("the noise run does not cover the signal band")
    grid = np.geomspace(low, high, 400)
    excess = np.clip(np.interp(np.log(grid), np.log(frequency), density ** 2) - white ** 2, 0, None)
    coloured = float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(grid)))
    folded = white ** 2 * (math.pi / 2) * ugf_mhz * 1e6 * feedback / osr
    return coloured + folded


def characterise_ota(run, sizes, cost):
    values = {key: value for key, value in (
        ("HEADER", run["header"]), ("NETLIST", run["netlist"]), ("ROOT", run["root"]))}
    for key, (width, length) in sizes.items():
        values[f"C{key.upper()}_W"] = width
        values[f"C{key.upper()}_L"] = length
    text = fill((DECKS / "ota.sp").read_text(), values)
    figures = ngspice(run["folder"], "model_ota", text, cost)
    deck = "model_ota.sp"
    out = {name: figure(figures, name, deck) for name in ("cs1_ff", "cf1_ff", "cs2_ff", "cf2_ff")}

    # gain over the swing and the offset
    table = read_table(run["folder"] / "ota_dc.txt")
    steps = read_table(run["folder"] / "ota_step.txt")
    for k in (1, 2):
        vod, vid = rising_part(table[f"vod{k}"], table[f"vid{k}"])
        out[f"ota{k}_vod_v"], out[f"ota{k}_vid_v"] = vod, vid
        out[f"ota{k}_gain_db"] = lowest_gain_db(vod, vid, GAIN_SWING_V[k])
        out[f"ota{k}_offset_mv"] = float(np.interp(0.0, vod, vid)) * 1e3
        out[f"ota{k}_swing_low_v"], out[f"ota{k}_swing_high_v"] = float(vod[0]), float(vod[-1])
        out[f"ota{k}_ugf_mhz"] = figure(figures, f"ota{k}_ugf_mhz", deck)
        ratio = out[f"cs{k}_ff"] / out[f"cf{k}_ff"]
        out[f"ota{k}_feedthrough"], out[f"ota{k}_slew_v_per_us"] = step_response(steps["time"], steps[f"w{k}"], ratio)

    # The rppd probe holds the sense geometry against 400 kohm; both must
    # make their thermal noise, or every resistor of the OTA is silent.
    kt = BOLTZMANN * (run["temp_c"] + 273.15)
    resistance = figure(figures, "rppd_ohm", deck)
    expected = math.sqrt(4 * kt * resistance * 400e3 / (resistance + 400e3))
    out["rppd_noise_ratio"] = figure(figures, "rppd_noise_nv", deck) * 1e-9 / expected
    if not 0.9 < out["rppd_noise_ratio"] < 1.1:
        raise CharacterisationError(f"the rppd probe gives {out['rppd_noise_ratio']:.2f} of its thermal noise")
    log = (run["folder"] / "model_ota.log").read_text(errors="replace")
    if "KLU" in log:
        raise CharacterisationError("ngspice ran .noise with KLU, which gives wrong noise")

    noise = read_table(run["folder"] / "ota_noise.txt")
    frequency, density = noise["frequency"], noise["inoise_spectrum"]
    floor = (frequency >= 200e3) & (frequency <= 2e6)
    if not np.any(floor):
        raise CharacterisationError("the noise run has no points between 200 kHz and 2 MHz")
    white = float(np.min(density[floor]))
    feedback = out["cf1_ff"] / (out["cf1_ff"] + out["cs1_ff"])
    power = band_noise(frequency, density, white, out["ota1_ugf_mhz"], feedback)
    out["ota1_noise_white_estimate_nv"] = white * 1e9
    out["ota1_noise_estimate_uv"] = math.sqrt(power) * 1e6
    return out


# -----------------------------------------------------------------------------
# Quantiser
# -----------------------------------------------------------------------------

def characterise_trip(run, cost):
    text = fill((DECKS / "quantiser_trip.sp").read_text(),
                {"HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": run["root"]})
    figures = ngspice(run["folder"], "model_quantiser_trip", text, cost)
    deck = "model_quantiser_trip.sp"
    return {"quantiser_trip_pos_mv": figure(figures, "trip_after_positive_mv", deck),
            "quantiser_trip_neg_mv": figure(figures, "trip_after_negative_mv", deck)}


def delay_schedule(trip_pos_mv, trip_neg_mv):
    """Slots of the delay run: (input mV, window ns, expected decision, kind).

    Slot 0 is the operating point. Each overdrive is taken about the trip
    point of the previous decision, once after each sign. The cut-short
    slots repeat the previous decision's sign at 0.1 mV with a 5 ns window,
    so a D that changes there shows a wrong decision and not the previous one.
    """
    full = PERIOD_NS / 2 - 1
    slots = [(0.0, PERIOD_NS / 2, 0, "start"), (-PRIME_MV, full, -1, "prime")]
    for overdrive in OVERDRIVES_MV:
        slots.append((trip_neg_mv + overdrive, full, 1, f"delay {overdrive}"))
        slots.append((trip_pos_mv - overdrive, full, -1, f"delay {overdrive}"))
    slots.append((PRIME_MV, full, 1, "prime"))
    slots.append((trip_pos_mv + OVERDRIVES_MV[0], CUT_WINDOW_NS, 1, "cut"))
    slots.append((-PRIME_MV, full, -1, "prime"))
    slots.append((trip_neg_mv - OVERDRIVES_MV[0], CUT_WINDOW_NS, -1, "cut"))
    slots.append((-PRIME_MV, full, -1, "end"))
    return slots


def pwl_sources(slots, vdd):
    """rst, inp and inn as PWL pairs for a schedule; times in ns, levels in V."""
    reset = [(0.0, 0.0), (PERIOD_NS / 2, 0.0), (PERIOD_NS / 2 + 1, vdd)]
    positive, negative = [], []
    cm = vdd / 2
    for k, (level_mv, window, _, _) in enumerate(slots):
        level = level_mv * 1e-3
        if k == 0:
            positive.append((0.0, cm + level / 2))
            negative.append((0.0, cm - level / 2))
            continue
        start = k * PERIOD_NS
        reset += [(start, vdd), (start + 1, 0.0), (start + window, 0.0), (start + window + 1, vdd)]
        change = (k - 1) * PERIOD_NS + PERIOD_NS / 2 + 20
        positive += [(change, positive[-1][1]), (change + 1, cm + level / 2)]
        negative += [(change, negative[-1][1]), (change + 1, cm - level / 2)]

    def text(points):
        return " ".join(f"{t:.4f}n {v:.7f}" for t, v in points)

    return text(reset), text(positive), text(negative)


def crossing(time, values, level, start, end, rising=True):
    """First time in [start, end] where values cross level in the given sense, or None."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size < 2:
        return None
    t, v = time[inside], values[inside] - level
    sense = (v[:-1] < 0) & (v[1:] >= 0) if rising else (v[:-1] > 0) & (v[1:] <= 0)
    hits = np.nonzero(sense)[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def read_delays(table, slots, vdd):
    """Delay per overdrive (worse of both signs, ns) and what a cut-short decision does."""
    time = table["time"] * 1e9
    rst, outp, outn, d = table["v(rst)"], table["v(outp)"], table["v(outn)"], table["v(d)"]
    middle = vdd / 2
    delays, cuts = {}, []
    previous = None
    for k, (_, window, want, kind) in enumerate(slots):
        if k == 0:
            continue
        start = k * PERIOD_NS
        fall = crossing(time, rst, middle, start - 2, start + 5, rising=False)
        if fall is None:
            raise CharacterisationError(f"rst does not fall at slot {k}")
        decided = 1 if np.interp(start + PERIOD_NS - 20, time, d) > middle else -1
        if kind.startswith("delay"):
            overdrive = float(kind.split()[1])
            winner = outp if want > 0 else outn
            loser = outn if want > 0 else outp
            up = crossing(time, winner, middle, fall, start + window)
            wrong = crossing(time, loser, middle, fall, start + window)
            if wrong is not None and (up is None or wrong < up):
                raise CharacterisationError(f"the wrong output won at {overdrive} mV in slot {k}")
            delay = math.inf if up is None else up - fall
            delays[overdrive] = max(delays.get(overdrive, 0.0), delay)
        elif kind == "cut":
            cuts.append("previous" if decided == previous else "wrong")
        elif decided != want:
            raise CharacterisationError(f"slot {k} ({kind}) decided {decided}, not {want}")
        previous = decided
    overdrives = np.array(sorted(delays))
    return overdrives, np.array([delays[x] for x in overdrives]), cuts


def characterise_delay(run, trips, cost):
    slots = delay_schedule(trips["quantiser_trip_pos_mv"], trips["quantiser_trip_neg_mv"])
    reset, positive, negative = pwl_sources(slots, run["vdd"])
    stop = f"{len(slots) * PERIOD_NS:.4f}n"
    text = fill((DECKS / "quantiser_delay.sp").read_text(),
                {"HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": run["root"],
                 "RESET": reset, "POSITIVE": positive, "NEGATIVE": negative, "STOP": stop})
    ngspice(run["folder"], "model_quantiser_delay", text, cost)
    table = read_table(run["folder"] / "quantiser_delay.txt")
    overdrives, delays, cuts = read_delays(table, slots, run["vdd"])
    if not np.all(np.isfinite(delays[overdrives >= 1.0])):
        raise CharacterisationError("the quantiser does not resolve 1 mV within its window")
    # A late decision is wrong if either cut-short run gave the wrong sign.
    return {"quantiser_overdrive_mv": overdrives,
            "quantiser_delay_ns": np.where(np.isfinite(delays), delays, 1e3 * PERIOD_NS),
            "quantiser_late_wrong": 1.0 if "wrong" in cuts else 0.0}


# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

RELATIVE_INCLUDE = re.compile(r"^\s*\.include\s+\.\./(\S+)\s*$", re.IGNORECASE)


def clock_deck(run):
    """The clock bench's circuit on the sign-off netlist, with the model's own measures.

    A block that the bench includes from ip/ is dropped where the netlist
    holds every subcircuit of it, as signoff drops a deck's own cells.
    """
    path = Path(run["root"]) / CLOCK_BENCH
    try:
        text = path.read_text()
        circuit = restart.circuit_lines(text, starting_state=True)
    except (OSError, restart.RestartError) as error:
        raise CharacterisationError(f"cannot read the circuit of {path}: {error}") from error
    cells = subcircuits(Path(run["netlist"]).read_text(errors="replace"))
    body = []
    for line in circuit[1:]:
        match = RELATIVE_INCLUDE.match(line)
        if match:
            included = Path(run["root"]) / match.group(1)
            names = subcircuits(included.read_text(errors="replace")) if included.is_file() else {}
            if not names or not set(names) <= set(cells):
                body.append(f".include {included}")
            continue
        body.append(line)
    measures = (DECKS / "clock_measures.spice").read_text()
    return "\n".join([circuit[0], f".include {run['header']}", f".include {run['netlist']}"] + body
                      + [measures, ".end"]) + "\n"


def clock_times(figures, deck="model_clkgen.sp"):
    """Settling time and decision window in ns from the clock run's figures.

    The integrators settle while a phase is high, so the settling time is
    the shortest high time of p1, p1d, p2 and p2d. The quantiser decides
    from rst falling, and D must stand DAC_SETUP_NS before p2d rises and
    closes the DAC switches on it. The decision window is the shorter of
    that and the time that rst stays low, after which the quantiser is
    reset.
    """
    if figure(figures, "stale_edges", deck) != 0:
        raise CharacterisationError(f"{deck}: {figures['stale_edges']:g} clock edges not found in their windows")
    settle = figure(figures, "high_min_ns", deck)
    window = min(figure(figures, "decide_to_dac_ns", deck) - DAC_SETUP_NS, figure(figures, "reset_low_ns", deck))
    if not 0 < settle < PERIOD_NS / 2 or not 0 < window < PERIOD_NS / 2:
        raise CharacterisationError(f"{deck}: settling time {settle:.4g} ns and decision window {window:.4g} ns "
                                    f"do not fit half a clock")
    return {"settle_time_ns": settle, "latch_window_ns": window}


def characterise_clock(run, cost):
    figures = ngspice(run["folder"], "model_clkgen", clock_deck(run), cost)
    return clock_times(figures)


# -----------------------------------------------------------------------------
# Everything
# -----------------------------------------------------------------------------

def characterise(run):
    """All model parameters at the run's corner, and the simulation cost."""
    prepare(run["folder"])
    cost = {}
    values = {"temp_c": run["temp_c"]}
    values.update(characterise_clock(run, cost))
    values.update(characterise_ota(run, capacitor_sizes(run["root"]), cost))
    trips = characterise_trip(run, cost)
    values.update(trips)
    values.update(characterise_delay(run, trips, cost))
    return values, cost
