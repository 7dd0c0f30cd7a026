"""Shared pieces of Flam's command benches: running ngspice, reading its output, timing edges."""

import itertools
import os
import re
import subprocess
from pathlib import Path

import numpy as np

DONE_MARK = "flam_bench_done"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class BenchError(RuntimeError):
    """A simulation or a measurement that can't give a figure."""


def corner_files():
    """The corner's header and the cells' netlist, as signoff hands them to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing input file {path}")
    return Path(header), Path(netlist)


def corner_params(header_text):
    """The .param values of a corner header (vdd, rscale, cscale, cwire) as floats."""
    params = {}
    for line in header_text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            params[name] = value
    values = {}
    for name in ("vdd", "rscale", "cscale", "cwire"):
        if name not in params:
            raise BenchError(f"corner header has no .param {name}")
        text = params[name].strip("{}").replace("$wire", "1")
        try:
            values[name] = float(eval(text, {"__builtins__": {}}, {}))
        except Exception as error:
            raise BenchError(f"can't read .param {name} = {params[name]}") from error
    return values


def work_folder(name):
    """A run folder of this bench's own, below $SIGNOFF_DIR, with the simulator's start-up file."""
    base = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return folder


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"missing device model {osdi}")
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n" f"osdi {osdi}\n"
    )


def run_deck(folder, name, text):
    """Run one deck in batch mode; the log must end at the deck's own done mark, error-free."""
    deck = Path(folder, f"{name}.sp")
    log = Path(folder, f"{name}.log")
    deck.write_text(text)
    with open(log, "w") as out:
        process = subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT
        )
        # wait4 gives this run's own CPU time, also while other runs go on in other threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[str(deck)] = usage.ru_utime + usage.ru_stime
    log_text = log.read_text(errors="replace")
    check_log(log_text, f"{folder}/{name}.log")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck}")
    return log_text


# CPU seconds of each deck that run_deck ran, by the deck's path
CPU_SECONDS = {}


def run_paused(folder, name, text, saves, on_pause):
    """Run a deck whose .control block starts a transient with a breakpoint (stop when time > T),
    in ngspice's pipe mode, and steer it at each pause.

    At every pause, and where the transient ends, the waveforms so far go to NAME.raw and
    on_pause(path of NAME.raw) decides: None ends the run; (commands, next_time) sends the
    commands (such as alter lines), sets the next breakpoint (None for none) and resumes.
    The log and the CPU time are kept as run_deck keeps them. Returns the log's text."""
    deck = Path(folder, f"{name}.sp")
    log = Path(folder, f"{name}.log")
    raw = Path(folder, f"{name}.raw")
    deck.write_text(text)
    process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               errors="replace", bufsize=1)
    lines = []
    out = open(log, "w")

    def keep(line):
        lines.append(line)
        out.write(line)
        out.flush()

    def send(*commands):
        try:
            process.stdin.write("".join(f"{command}\n" for command in commands))
            process.stdin.flush()
        except BrokenPipeError as error:
            raise BenchError(f"{folder}/{name}.log: ngspice stopped taking commands") from error

    def answer(mark):
        start = len(lines)
        while True:
            line = process.stdout.readline()
            if not line:
                raise BenchError(f"{folder}/{name}.log: ngspice ended before its pause mark")
            keep(line)
            if line.strip() == mark:
                check_words("".join(lines[start:]), f"{folder}/{name}.log")
                return

    try:
        for count in itertools.count():
            mark = f"flam_pause_{count}"
            send(f"write {raw.name} {saves}", f"echo {mark}")
            answer(mark)
            action = on_pause(raw)
            if action is None:
                break
            commands, next_time = action
            send("delete all", *commands)
            if next_time is not None:
                send(f"stop when time > {next_time:.12e}")
            send("resume")
        send("rusage totcputime", f"echo {DONE_MARK}", "quit")
        process.stdin.close()
        for line in process.stdout:
            keep(line)
    except BaseException:
        process.kill()
        raise
    finally:
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.close()
        CPU_SECONDS[str(deck)] = usage.ru_utime + usage.ru_stime
    log_text = log.read_text(errors="replace")
    check_words(log_text, f"{folder}/{name}.log")
    # the pipe echoes each command, so only the mark's own line counts
    if DONE_MARK not in (line.strip() for line in lines):
        raise BenchError(f"{folder}/{name}.log: the run stopped before its end mark")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck}")
    return log_text


def run_rungs(folder, name, rungs, trouble, stalled=None, run=None):
    """Run the decks that `rungs` yields, in turn, until one gives a clean log.

    A run that fails with one of the `trouble` words (a stalled step) moves on to the next
    rung, after calling stalled(index, error) where given; any other failure, or a stall on the
    last rung, is raised. run(folder, name, text) runs a deck (run_deck where not given).
    Returns the log and the index of the rung that ran."""
    rungs = list(rungs)
    for index, deck in enumerate(rungs):
        try:
            return (run or run_deck)(folder, name, deck()), index
        except BenchError as error:
            if not any(word in str(error).lower() for word in trouble) or index == len(rungs) - 1:
                raise
            if stalled:
                stalled(index, error)


FATAL = (
    "timestep too small",
    "simulation(s) aborted",
    "error:",
    "fatal",
    "run aborted",
    "could not find",
    "unknown subckt",
    "no such vector",
)


def check_words(log_text, where):
    """A log must hold none of the simulator's failure words."""
    lower = log_text.lower()
    for word in FATAL:
        if word in lower:
            line = next(l for l in log_text.splitlines() if word in l.lower())
            raise BenchError(f"{where}: {line.strip()}")


def check_log(log_text, where):
    check_words(log_text, where)
    if DONE_MARK not in log_text:
        raise BenchError(f"{where}: the run stopped before its end mark")


def log_values(log_text):
    """Every 'name = number' line of a log, the last one of each name winning."""
    values = {}
    for line in log_text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file holding `count` vectors: time, then each vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: unreadable number") from error
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    data = np.array(rows)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_raw(path):
    """Vectors of an ngspice binary raw file (real transient data), by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"{path}: raw header lacks its sizes") from error
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise BenchError(f"{path}: only real data is read")
    if len(names) != count or names[0] != "time":
        raise BenchError(f"{path}: {len(names)} variables listed, header says {count}")
    data = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if data.size != count * points:
        raise BenchError(f"{path}: {data.size} values, expected {count * points}")
    table = data.reshape(points, count)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def crossings(time, signal, level, edge="rise"):
    """Times at which the signal crosses the level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if edge == "rise":
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    first, second = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (-first) / (second - first)


def frequency(time, signal, level, skip=2):
    """Mean frequency from rising crossings, skipping the first few as start-up."""
    edges = crossings(time, signal, level, "rise")[skip:]
    if len(edges) < 3:
        raise BenchError("fewer than three rising edges: the signal does not oscillate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle(time, signal, level, skip=2):
    """High time over period, averaged over whole periods after the first few."""
    rises = crossings(time, signal, level, "rise")[skip:]
    falls = crossings(time, signal, level, "fall")
    if len(rises) < 3:
        raise BenchError("fewer than three rising edges: no duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise BenchError("not one falling edge in a period")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def figure(name, value):
    """Print one figure the way signoff reads it."""
    if not np.isfinite(value):
        raise BenchError(f"figure {name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------- offsets

DEVICE = re.compile(r"^\s*N\S*\s", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def subcircuits(netlist, needed=()):
    """The netlist's subcircuits by lower-case name, each as its list of lines; each name in
    `needed` must be among them."""
    blocks = {}
    name = None
    for line in netlist.splitlines():
        match = SUBCKT.match(line)
        if match:
            name = match.group(1).lower()
            blocks[name] = []
        if name:
            blocks[name].append(line)
            if line.strip().lower().startswith(".ends"):
                name = None
    if name:
        raise BenchError(f"subcircuit {name} has no .ends")
    for name in needed:
        if name not in blocks:
            raise BenchError(f"the netlist has no subcircuit {name}")
    return blocks


def with_offsets(lines, draw):
    """A subcircuit's lines with delvtrand from draw() on every device line, and the offsets."""
    out = []
    offsets = []
    for line in lines:
        if DEVICE.match(line):
            if "delvtrand" in line.lower():
                raise BenchError(f"device already carries an offset: {line.strip()}")
            offsets.append(draw())
            line = f"{line.rstrip()} delvtrand={offsets[-1]:.6g}"
        out.append(line)
    if not offsets:
        raise BenchError(f"no device lines in {lines[0].strip()}")
    return out, offsets
