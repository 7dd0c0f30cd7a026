"""Charge kicks and .noise runs of the ring and the pump, for the model's jitter estimate."""

import re
from functools import partial
from pathlib import Path

import numpy as np

import flam_bench as fb
import pump as pump_bench
import vco
from model import ring
from model.params import ModelError

KICK_CHARGE_C = 1e-15
KICK_WIDTH_S = 4e-12
# edges before 5 ns still carry the bias lines' start-up
SETTLE_S = 5e-9
STEPS_PER_CYCLE = 200
LONGEST_STEP_S = 1e-12

STAGE_NODES = ("p1", "p2", "p3")
BIAS_NODES = ("nsum", "psum")
# 12 kicks a stage node, offset between the nodes, give 36 phases over the cycle. A stage
# node's swing recovers within a cycle of a 1 fC kick.
STAGE_KICKS = 12
STAGE_SPACING = 3
STAGE_SKIP = 1
# A kick on a bias line decays through every stage for several cycles. At 5 fC and 8 cycles
# apart the kicks moved the frequency by 6 %, so they are 1 fC and 16 cycles apart. Their
# sensitivity hardly varies over the cycle (nsum -12.8 to -11.7 ps/fC at tt), so four will do.
BIAS_KICKS = 4
BIAS_SPACING = 16
BIAS_SKIP = 8

INSTANTS = 10
NOISE_POINTS_PER_DECADE = 10
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e9
HOLD_OHM = 1
# At ss_cold the pump's operating point with both sources on needs a shunt on every node; 100 pS
# and 1 nS gave densities within 0.2 % of each other there.
PUMP_NOISE_OPTIONS = pump_bench.OP_OPTIONS + ("rshunt=1e9",)
RAIL_MARGIN_V = 0.05
# the per-device listing must add up to the total within this share
SUM_TOLERANCE = 0.02

# control ports in lock: the loop is closed, the ring's filter switch open
LOCKED_PORTS = {"vdd": "vdd", "vss": "0", "en": "en", "close": "vdd", "vtune": "vtune",
                "iu_ring": "iu_ring", "p1": "p1", "p2": "p2", "p3": "p3",
                **{f"b{bit}": f"b{bit}" for bit in range(5)}}
PUMP_PORTS = {"vdd": "vdd", "vss": "0", "en": "en", "close": "vdd", "up": "vdd", "upb": "0",
              "dn": "vdd", "dnb": "0", "sink": "0", "sinkb": "vdd", "iu": "iu", "vctrl": "vctrl",
              "t0": "t0", "t1": "t1", "t2": "t2"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}


# ---------------------------------------------------------------- netlist reading

def subckt_lines(netlist_text, name):
    blocks = fb.subcircuits(netlist_text, (name,))
    lines = []
    for line in blocks[name]:
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def ports(netlist_text, name):
    return [word.lower() for word in subckt_lines(netlist_text, name)[0].split()[2:]]


def instance(label, name, netlist_text, mapping):
    """An instance line of a subcircuit, each port tied as mapping says."""
    wired = []
    for port in ports(netlist_text, name):
        if port not in mapping:
            raise fb.BenchError(f"{name} has a port {port} that the noise decks don't know how to tie")
        wired.append(mapping[port])
    return f"{label} {' '.join(wired)} {name}"


def elements(lines):
    """(name, nodes) of each element of a subcircuit; a transistor's four terminals."""
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].lower()
        count = {"n": 4, "m": 4, "r": 2, "c": 2}.get(kind)
        if count is None:
            raise fb.BenchError(f"can't read the nodes of {words[0]}")
        found.append((words[0].lower(), [word.lower() for word in words[1:1 + count]]))
    return found


def internal_nodes(netlist_text, name):
    port_set = set(ports(netlist_text, name))
    nodes = []
    for _, terminals in elements(subckt_lines(netlist_text, name)):
        for node in terminals:
            if node not in port_set and node not in SUPPLIES and node not in nodes:
                nodes.append(node)
    return nodes


def fixed_current_network(netlist_text):
    """The ring's elements that carry the bias's current to the summing node: every element
    that touches a node reached from iu_ring without passing a supply, another port or a bias
    line. Any filter on the fixed current is among them."""
    port_set = set(ports(netlist_text, "flam_vco"))
    stops = (port_set | SUPPLIES | set(BIAS_NODES)) - {"iu_ring"}
    items = elements(subckt_lines(netlist_text, "flam_vco"))
    reached, frontier = {"iu_ring"}, ["iu_ring"]
    while frontier:
        node = frontier.pop()
        for _, terminals in items:
            if node in terminals:
                for other in terminals:
                    if other not in reached and other not in stops:
                        reached.add(other)
                        frontier.append(other)
    members = {name for name, terminals in items if set(terminals) & reached}
    if not any(name.startswith("n") for name in members):
        raise fb.BenchError("flam_vco: no transistor carries iu_ring to the summing node")
    return members


# ---------------------------------------------------------------- noise output

def read_ascii_raw(path):
    """Names and values of an ngspice ASCII raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise fb.BenchError(f"missing noise output {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1].lower() for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        raise fb.BenchError(f"{path}: not an ngspice ASCII raw file") from error
    if len(values) != points * (count + 1):
        raise fb.BenchError(f"{path}: {len(values)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise fb.BenchError(f"{path}: unreadable number") from error
    return names, table


DEVICE_PART = re.compile(r"_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$")


def device_currents(names, table):
    """Frequencies and each device's noise current into the input node (A^2/Hz), by the
    device's instance path, from a .noise run whose input is a current source at that node.

    The input-referred total over the output total is the node's transimpedance, so each
    device's output density is referred back through it. The devices must add up to the total."""
    if "frequency" not in names or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise fb.BenchError("the noise output lacks frequency, onoise_spectrum or inoise_spectrum")
    f = table[:, names.index("frequency")]
    total = table[:, names.index("onoise_spectrum")]
    current = table[:, names.index("inoise_spectrum")]
    if np.any(total <= 0) or np.any(current <= 0):
        raise fb.BenchError("the noise output holds a zero total")
    devices = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum" and not DEVICE_PART.search(name):
            path = name[len("onoise_"):].split(".", 1)[-1]
            devices[path] = (table[:, index] * current / total) ** 2
    if not devices:
        raise fb.BenchError("the noise output lists no devices")
    added = np.sum(list(devices.values()), axis=0)
    if np.any(np.abs(added / current ** 2 - 1) > SUM_TOLERANCE):
        raise fb.BenchError("the devices' noise does not add up to the total")
    return f, devices


# ---------------------------------------------------------------- decks

def ring_circuit(header, cells, netlist_text, band, vtune, options):
    """The ring bench's circuit (bias, ring, three buffers and their loads) without its
    analysis, with the ring tied as in lock."""
    deck = vco.ring_deck(header, cells, band, vtune, 1e-9, 1e-12, "unused.raw", options)
    circuit = deck.split(".control")[0]
    line = instance("Xring", "flam_vco", netlist_text, LOCKED_PORTS)
    circuit, count = re.subn(r"^Xring .*flam_vco\s*$", line, circuit, flags=re.MULTILINE)
    if count != 1:
        raise fb.BenchError("the ring bench's deck has no single Xring line")
    return circuit


def bias_point_deck(circuit, stop, step, saves, raw):
    return f"""{circuit}.control
set filetype=binary
tran {step:.4g} {stop:.4g} 0 {step:.4g}
write {raw} {saves}
echo {fb.DONE_MARK}
.endc
.end
"""


def kick_source(label, node, times, signs):
    peak = 2 * KICK_CHARGE_C / KICK_WIDTH_S
    points = ["0 0"]
    for time, sign in zip(times, signs):
        points += [f"{time:.6e} 0", f"{time + KICK_WIDTH_S / 2:.6e} {sign * peak:.6e}",
                   f"{time + KICK_WIDTH_S:.6e} 0"]
    return f"{label} 0 {node} PWL({' '.join(points)})\n"


def kick_deck(circuit, kicks, stop, step, raw):
    sources = "".join(kick_source(f"Ikick_{node}", ring_node(node), times, signs)
                      for node, (times, signs) in kicks.items())
    return f"""{circuit}* charge kicks
{sources}.control
set filetype=binary
tran {step:.4g} {stop:.4g} 0 {step:.4g}
write {raw} v(p1)
echo {fb.DONE_MARK}
.endc
.end
"""


def ring_node(node):
    return node if node in STAGE_NODES else f"xring.{node}"


def noise_sweep():
    return f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:.4g} {NOISE_STOP_HZ:.4g} 1"


def noise_deck(circuit, held, guesses, outputs, op_file):
    """The ring frozen at one bias point: the kicked nodes held at their values through
    noiseless resistors, the others guided, and each kicked node's noise current."""
    lines = []
    for k, (node, value) in enumerate(held.items()):
        lines.append(f"Vhold{k} hold{k} 0 {value:.6f}\nRhold{k} hold{k} {ring_node(node)} {HOLD_OHM} noisy=0\n"
                     f"Iinj{k} 0 {ring_node(node)} dc 0 ac 1\n")
    nodeset = " ".join(f"v({node})={value:.6f}" for node, value in guesses.items())
    runs = []
    for k, (node, output) in enumerate(zip(held, outputs)):
        runs.append(f"noise v({ring_node(node)}) Iinj{k} {noise_sweep()}\nsetplot noise{2 * k + 1}\n"
                    f"write {output} all\n")
    return f"""{circuit}* bias point held
{''.join(lines)}.nodeset {nodeset}
.control
set filetype=ascii
op
write {op_file} all
{''.join(runs)}echo {fb.DONE_MARK}
.endc
.end
"""


def pump_noise_deck(header, netlist, netlist_text, cells, trim, vctrl, output, options=""):
    """Both sources of the pump on, as through the reset pulse, vctrl held at the lock point."""
    line = instance("Xcp", "flam_cp", netlist_text, PUMP_PORTS)
    return f"""* pump noise with up and dn on, trim {trim}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Ven_bias en_bias 0 {{vdd}}
Ven en 0 {{vdd}}
{pump_bench.bias_lines(cells)}{pump_bench.trim_sources(trim)}Vhold hold 0 {vctrl:.4f}
Rhold hold vctrl {HOLD_OHM} noisy=0
Iinj 0 vctrl dc 0 ac 1
{line}
Cw_iu iu 0 {{cwire}}
.options {options}
.control
set filetype=ascii
op
noise v(vctrl) Iinj {noise_sweep()}
setplot noise1
write {output} all
echo {fb.DONE_MARK}
.endc
.end
"""


# ---------------------------------------------------------------- runs

def run_with_guides(folder, name, deck, check=None):
    """Run deck(options) with each of the ring bench's ways to the operating point until one
    gives a clean log that check(log) accepts."""
    for options in vco.OP_OPTIONS:
        try:
            log = fb.run_deck(folder, name, deck(options))
            if check:
                check(log)
            return log
        except fb.BenchError as error:
            if not any(word in str(error).lower() for word in vco.OP_TROUBLE + ("beyond the rails",)):
                raise
            failure = error
    raise failure


def check_rails(names, table, vdd, where):
    for name, value in zip(names, table[0]):
        if name.startswith("v(xring.") and not -RAIL_MARGIN_V <= value <= vdd + RAIL_MARGIN_V:
            raise fb.BenchError(f"{where}: {name} = {value:.4g} V lies beyond the rails")


def plan_kicks(first_edge, period):
    """Kick times and signs for every node, spread over the cycle, alternating in sign so the
    phase returns, each group after the last. Phases count from first_edge in whole periods."""
    kicks, cycle = {}, 2
    for index, node in enumerate(STAGE_NODES + BIAS_NODES):
        count, spacing = (STAGE_KICKS, STAGE_SPACING) if node in STAGE_NODES else (BIAS_KICKS, BIAS_SPACING)
        offset = index / len(STAGE_NODES)
        times = [first_edge + (cycle + j * spacing + (j + offset) / count) * period for j in range(count)]
        kicks[node] = (times, [(-1) ** j for j in range(count)])
        cycle += count * spacing + 1
    return kicks, first_edge + (cycle + 2) * period


def ring_sources(folder, header, cells, netlist_text, vdd, band, vtune, f_guess):
    """The ring's free-running time-error density (s^2/Hz) on its own devices and on the bias's
    current, with the kicks' figures for the log."""
    def circuit(options):
        return ring_circuit(header, cells, netlist_text, band, vtune, options)

    step = min(1 / (STEPS_PER_CYCLE * f_guess), LONGEST_STEP_S)
    nodes = internal_nodes(netlist_text, "flam_vco")
    for node in BIAS_NODES:
        if node not in nodes:
            raise fb.BenchError(f"flam_vco has no node {node}")
    saves = " ".join(["v(p1)", "v(p2)", "v(p3)"] + [f"v(xring.{node})" for node in nodes])

    # bias points over the last whole cycle before the kicks
    stop = SETTLE_S + 4 / f_guess
    run_with_guides(folder, "noise_points", lambda o: bias_point_deck(circuit(o), stop, step, saves,
                                                                     "noise_points.raw"))
    vectors = fb.read_raw(folder / "noise_points.raw")
    (folder / "noise_points.raw").unlink()
    edges = fb.crossings(vectors["time"], vectors["v(p1)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE_S - 2 / f_guess]
    if len(edges) < 3:
        raise fb.BenchError("the ring makes too few cycles by the end of its settling")
    start, period = edges[-2], edges[-1] - edges[-2]
    phases = np.arange(INSTANTS) / INSTANTS
    moments = start + phases * period
    values = {name[2:-1]: np.interp(moments, vectors["time"], wave) for name, wave in vectors.items()
              if name != "time"}

    # kicks
    kicks, stop = plan_kicks(edges[-1], period)
    run_with_guides(folder, "noise_kicks", lambda o: kick_deck(circuit(o), kicks, stop, step, "noise_kicks.raw"))
    vectors = fb.read_raw(folder / "noise_kicks.raw")
    (folder / "noise_kicks.raw").unlink()
    edges = fb.crossings(vectors["time"], vectors["v(p1)"], vdd / 2, "rise")
    edges = edges[edges > SETTLE_S]
    times = np.concatenate([kicks[node][0] for node in kicks])
    skips = np.concatenate([[STAGE_SKIP if node in STAGE_NODES else BIAS_SKIP] * len(kicks[node][0])
                            for node in kicks])
    try:
        steps, residual = ring.kick_steps(edges, times, skips)
        kick_phase = ring.kick_phases(edges, times)
    except ModelError as error:
        raise fb.BenchError(f"kick fit: {error}") from error
    sensitivity, summary, first = {}, [], 0
    for node, (times, signs) in kicks.items():
        part = slice(first, first + len(times))
        first += len(times)
        h = steps[part] / (np.asarray(signs) * KICK_CHARGE_C)
        sensitivity[node] = ring.periodic_interp(phases, kick_phase[part], h)
        summary.append(f"{node} {h.min() * 1e-3:+.3g} to {h.max() * 1e-3:+.3g} ps/fC")
    summary.append(f"fit residual {residual * 1e15:.0f} fs over {len(edges)} edges")

    # .noise at each bias point
    fixed = {f"xring.{name}" for name in fixed_current_network(netlist_text)}
    held_nodes = STAGE_NODES + BIAS_NODES
    currents = {node: {"ring": [], "bias": []} for node in held_nodes}
    frequencies = None
    for index in range(INSTANTS):
        held = {node: values[ring_node(node)][index] for node in held_nodes}
        guesses = {f"xring.{node}": values[f"xring.{node}"][index] for node in nodes
                   if node not in BIAS_NODES}
        outputs = [f"noise_{index}_{node}.txt" for node in held_nodes]
        op_file = f"noise_{index}_op.txt"

        def deck(options):
            return noise_deck(circuit(options), held, guesses, outputs, op_file)

        def check(log):
            check_rails(*read_ascii_raw(folder / op_file), vdd, f"{folder}/noise_{index}")

        run_with_guides(folder, f"noise_{index}", deck, check)
        for node, output in zip(held_nodes, outputs):
            f, devices = device_currents(*read_ascii_raw(folder / output))
            (folder / output).unlink()
            frequencies = f if frequencies is None else frequencies
            if len(f) != len(frequencies) or np.any(f != frequencies):
                raise fb.BenchError(f"{output}: its frequencies differ from the first run's")
            names = sorted(devices)
            currents[node]["ring"].append([devices[d] for d in names if d not in fixed and not d.startswith("xbias.")])
            currents[node]["bias"].append([devices[d] for d in names if d in fixed or d.startswith("xbias.")])

    sources = {"ring": np.zeros(len(frequencies)), "bias": np.zeros(len(frequencies))}
    shares = []
    for node in held_nodes:
        own = np.zeros(len(frequencies))
        for group in sources:
            if len(currents[node][group][0]):
                part = ring.time_noise(frequencies, sensitivity[node], currents[node][group])
                sources[group] += part
                own += part
        level = np.interp(np.log(1e6), np.log(frequencies), np.log(own))
        shares.append(f"{node} {10 * np.log10((2 * np.pi / period) ** 2 * np.exp(level) / 2):.1f}")
    summary.append("free-running L(1 MHz) by node, dBc/Hz: " + ", ".join(shares))
    return frequencies, sources, summary


def pump_densities(folder, header, netlist, netlist_text, cells, vctrl):
    """The pump's noise current into vctrl with both sources on (A^2/Hz), at trims 0 and 7."""
    found = {}
    for trim in (0, 7):
        output = f"pump_noise_t{trim}.txt"
        rungs = [partial(pump_noise_deck, header, netlist, netlist_text, cells, trim, vctrl, output,
                         options) for options in PUMP_NOISE_OPTIONS]
        _, attempt = fb.run_rungs(folder, f"pump_noise_t{trim}", rungs, pump_bench.STEP_TROUBLE)
        if attempt:
            print(f"note: pump_noise_t{trim} found its operating point with {PUMP_NOISE_OPTIONS[attempt]}"
                  f" after {attempt} failed tries", flush=True)
        names, table = read_ascii_raw(folder / output)
        (folder / output).unlink()
        if "inoise_spectrum" not in names or "frequency" not in names:
            raise fb.BenchError(f"{output}: no inoise_spectrum")
        found[trim] = (table[:, names.index("frequency")], table[:, names.index("inoise_spectrum")] ** 2)
    return found
