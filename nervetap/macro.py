"""Whole-macro benches: trim the die, then run the measured transient."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nervetap import measure
from nervetap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
# EN rises after the first clock edge, so the logic latches SEL and TH once.
# A bench without the logic raises EN as the supplies reach their level, and
# its rails settle a cycle earlier.
EN_AT = 1.5 * PERIOD
SENSE_EN_AT = 2e-9
SUPPLY_RAMP = 2e-9
EDGE = 100e-12
TAPS = 64
TRIM_CODES = 8
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.8
LASER_A = 0.25
LASER_B = 0.55
GRID_OHMS = 50.0
DROOP_WIDTH = 20e-9
BINDING_DROOP = 0.2
THRESHOLD_HALF_CODES = 3
CODE_BITS = 7
LOGIC_DELAY = 300e-12
PLOTTED_TAPS = (0, 24, 47)

# Sampler words are read from the isolated outputs this long after their clock
# edge, late in the cycle as the logic reads them, so that a sampler that met
# its edge at the crossing has most of a cycle to resolve
READ_DELAY = 8e-9
# A coarse code is set this long before the clock edge that launches it
CD_SETUP = 1e-9
STOP_MARGIN = 0.2e-9

# Trim: probe one code, read the code that its reading predicts, then a
# neighbour only while one could lie nearer the target
TRIM_PROBE_CODE = 3
TRIM_PROBE_LAUNCH = 6
SENSE_PROBE_LAUNCH = 5
TRIM_TARGET = 47
CODES_PER_STEP = 5.3
TRIM_ROUNDS = 4
# A reading in this band ends the trim. Adjacent codes read at least 4 apart
# at 1.8 V and 27 C (4 at fast, 5 at typical, 5 to 7 at slow), so no unread
# code could read nearer the target, and a tie of 45 against 49 goes to the
# lower code, which reads 49.
TRIM_DONE_BAND = (46, 49)

# Clock edges of each measured transient (edge k at k periods)
DETECT_ONSET_EDGE = 46
DETECT_STOP = 50.5
STRETCH_ONSET_EDGE = 18
ONSET_AFTER_SAMPLING = 0.4e-9
STRETCH_STOP = 23.5
WAKE_STOP = 18.6
RIPPLE_CYCLES = 3

# Step: two launches at the nominal rail, one that the drop overtakes, and two
# on the lowered rail, counted from the first launch at the die's code. A
# transient that starts at power-up launches that first edge at clock edge 4.
STEP_FIRST_LAUNCH = 4
STEP_NOMINAL_LAUNCHES = (0, 1)
STEP_DROP_AFTER = 2.35
STEP_LOW_LAUNCHES = (3, 4)

# Clean-supply step (design review G8): VDD steps 200 mV and back, each step
# ending 1 ns before a clock edge, with VMON held; the alarms after each are
# counted. Down first, except at a low supply, where VDD steps up first so
# that the rail stays in the supply range.
VDDSTEP_DOWN_EDGE = 28
VDDSTEP_BACK_EDGE = 39
VDDSTEP_STOP = 50.5
VDDSTEP_SIZE = 0.2

# Supply sweep of the model's agreement: four cycles a level, the first two
# discarded while the launch block settles after the step (its launch moved by
# up to 75 ps in the first cycle), the last two read, one of each polarity
SWEEP_SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
# A sweep from power-up reads its first level 60 ns after the supply ramp,
# when the launch has settled (it came up to 126 ps early 38 ns after EN)
SWEEP_FIRST_LAUNCH_AT_POWER_UP = 6
SWEEP_CYCLES = 4
# The rails move 3 ns after the sampling edge of a level's last read; the
# samplers hold that word until it is read
SWEEP_CHANGE_AFTER_EDGE = 3e-9
SWEEP_RAMP = 1e-9

# Onset-phase sweep: droops spaced far enough apart for the reading to recover
SWEEP_FIRST_LAUNCH = 17
SWEEP_SPACING = 6
SWEEP_PHASES = tuple(i / 10 for i in range(10))

# Benches that co-simulate the logic read the isolated word of nt_top. The
# others read the sampler outputs and PH of nt_sense, which has neither the
# isolation gates nor the logic.
LOGIC_KINDS = ("detect", "wake", "sweep", "vddstep")
ISOLATED_WORD = ("v(phi)", "v(qi{})")
SAMPLER_WORD = ("v(ph)", "v(q{})")

# At the trim's own supply and temperature these benches measure in the trim's
# transient, which saves the second power-up. Detect and wake always start
# from power-up, since their figures include the wake.
CONTINUED_KINDS = ("step", "supply")


def word_names(kind):
    return ISOLATED_WORD if kind in LOGIC_KINDS else SAMPLER_WORD


def enable_at(kind):
    return EN_AT if kind in LOGIC_KINDS else SENSE_EN_AT


def probe_launch(kind):
    """Clock edge that launches the trim's probe, once the rails have settled."""
    return TRIM_PROBE_LAUNCH if kind in LOGIC_KINDS else SENSE_PROBE_LAUNCH


def read_time(edge):
    return edge * PERIOD + READ_DELAY


def supply_reads(first=SWEEP_FIRST_LAUNCH_AT_POWER_UP):
    """Clock edges whose words are read at each level of the supply sweep.

    Level 0 is read on the words launched at edges first and first + 1.
    """
    return [(first + 1 + SWEEP_CYCLES * level, first + 2 + SWEEP_CYCLES * level)
            for level in range(len(SWEEP_SUPPLIES))]


def supply_steps(first=SWEEP_FIRST_LAUNCH_AT_POWER_UP, start=None):
    """Grid and clean supply of the sweep: both rails step together between reads.

    With start, the rails sit at that supply from power-up and step to the
    first level two launches before its first read word.
    """
    reads = supply_reads(first)
    if start is None:
        points = [0, 0, SUPPLY_RAMP, SWEEP_SUPPLIES[0]]
    else:
        at = (first - 2) * PERIOD + SWEEP_CHANGE_AFTER_EDGE
        points = [0, 0, SUPPLY_RAMP, start, at, start, at + SWEEP_RAMP, SWEEP_SUPPLIES[0]]
    for level in range(1, len(SWEEP_SUPPLIES)):
        at = reads[level - 1][-1] * PERIOD + SWEEP_CHANGE_AFTER_EDGE
        points += [at, SWEEP_SUPPLIES[level - 1], at + SWEEP_RAMP, SWEEP_SUPPLIES[level]]
    return pwl(points)


def step_reads(first=STEP_FIRST_LAUNCH):
    """Clock edges whose words the step bench reads, nominal and on the lowered rail."""
    return ([first + 1 + n for n in STEP_NOMINAL_LAUNCHES], [first + 1 + n for n in STEP_LOW_LAUNCHES])


def step_drop_at(first=STEP_FIRST_LAUNCH):
    return (first + STEP_DROP_AFTER) * PERIOD


def measured_stop(kind, first):
    """End of the step or supply measurement whose first launch is at edge first."""
    if kind == "step":
        return read_time(step_reads(first)[1][-1]) + 0.3e-9
    if kind == "supply":
        return read_time(supply_reads(first)[-1][-1]) + 0.3e-9
    raise MeasureError(f"no measured schedule for {kind}")


def continued_first_launch(kind, free_edge):
    """First launch of a measurement that continues the trim from edge free_edge on.

    The supply sweep first steps the rails, two launches before its first
    read word, and its die's code is set from free_edge.
    """
    return free_edge + 2 if kind == "supply" else free_edge


def trim_reads(kind):
    """Clock edges that the longest trim reads: the probe, then one code a round."""
    return [probe_launch(kind) + 1 + 2 * round_number for round_number in range(TRIM_ROUNDS)]


def trim_stop(kind, continued=False):
    """End of the trim's transient: the longest trim, and a continued measurement after it."""
    last = read_time(trim_reads(kind)[-1])
    stop = last + 2 * STOP_MARGIN
    if continued:
        free = first_free_edge(last + STOP_MARGIN)
        stop = max(stop, measured_stop(kind, continued_first_launch(kind, free)) + STOP_MARGIN)
    return stop


def continues(kind, corner):
    """Whether the bench measures in the trim's own transient at this corner."""
    return (kind in CONTINUED_KINDS and abs(corner.vdd - TRIM_SUPPLY) < 1e-9
            and abs(corner.vclean - TRIM_SUPPLY) < 1e-9 and abs(corner.temp - TRIM_TEMP) < 1e-9)


class Corner:
    """Corner settings that signoff passes in the environment."""

    def __init__(self, env=os.environ):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vclean = float(env.get("SIGNOFF_VCLEAN", env["SIGNOFF_VDD"]))
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise MeasureError(f"signoff did not set {missing}") from None
        self.droop = float(env.get("SIGNOFF_DROOP_MV", "200")) * 1e-3


def laser_alpha(vdd, droop):
    """Photocurrent scale for a droop at the grid node, I = (aV + b) alpha."""
    current = droop / GRID_OHMS
    return current / (LASER_A * (vdd - droop) + LASER_B)


def bits(code):
    return [(code >> i) & 1 for i in range(3)]


def pwl(points):
    return " ".join(f"{value:.6e}" for value in points)


# Print step of the transients, which also caps the time step; 200 ps ran 5%
# faster than 100 ps with every step figure unchanged
TRAN_STEP = "200p"


# Routed timing of the logic, for one recorded detect rerun: the clock tree's
# insertion delay and the shortest paths from PHI and the sampler word to a
# register, in ns, as the flow prints them. Unset, every bridge has 10 ps.
ROUTED_DELAYS = {"clock": "NERVETAP_CLOCK_INSERTION_NS", "phase": "NERVETAP_PH_PATH_NS",
                 "samples": "NERVETAP_Q_PATH_NS"}


def routed_delays(env=os.environ):
    delays = {}
    for name, variable in ROUTED_DELAYS.items():
        text = env.get(variable)
        if text is None:
            continue
        try:
            delays[name] = float(text) * 1e-9
        except ValueError:
            raise MeasureError(f"{variable} is '{text}', not a number of ns") from None
        if not 0 <= delays[name] < 2e-9:
            raise MeasureError(f"{variable} = {text} ns lies outside 0 to 2 ns")
    if delays and len(delays) != len(ROUTED_DELAYS):
        raise MeasureError("set all of " + ", ".join(ROUTED_DELAYS.values()) + " or none")
    if delays:
        print("logic bridges with routed delays: " + ", ".join(f"{k} {v * 1e12:.0f} ps" for k, v in delays.items()))
    return delays


def logic_bridges(logic_v, delays):
    """Bridges into the logic, each adding its share of the routed delays to 10 ps."""
    lines = []
    for suffix, name in (("", None), ("_clock", "clock"), ("_phase", "phase"), ("_samples", "samples")):
        delay = 10e-12 + delays.get(name, 0.0)
        lines.append(f".model to_logic{suffix} adc_bridge in_low={logic_v / 2} in_high={logic_v / 2} "
                     f"rise_delay={delay:.4e} fall_delay={delay:.4e}")
    return lines


# Trim schedule
def predicted_code(code, reading):
    """Code that the probe's reading predicts nearest the target.

    A probe that reads 64 has an edge that left the line, and one that reads 0
    an edge that never entered it, so each bounds the true reading from one
    side only and the prediction is rounded away from the probe.
    """
    steps = (reading - TRIM_TARGET) / CODES_PER_STEP
    if reading >= TAPS:
        shift = int(np.ceil(steps))
    elif reading <= 0:
        shift = int(np.floor(steps))
    else:
        shift = round(steps)
    return min(max(code + shift, 0), TRIM_CODES - 1)


def next_codes(readings):
    """Codes to read next from the readings so far; an empty list ends the trim.

    Readings fall as the code rises. After the probe, the code that it
    predicts is read, or its neighbour toward the target where it predicts
    itself. After that a code is read only if it could lie nearer the target
    than the best one read, which is then its unread neighbour. A reading in
    TRIM_DONE_BAND ends the trim at once.
    """
    if not readings:
        return [TRIM_PROBE_CODE]
    best, reading = measure.choose_trim(readings, target=TRIM_TARGET)
    if TRIM_DONE_BAND[0] <= reading <= TRIM_DONE_BAND[1]:
        return []
    neighbour = best + 1 if reading > TRIM_TARGET else best - 1
    if len(readings) == 1:
        predicted = predicted_code(best, reading)
        if predicted != best:
            neighbour = predicted
    if 0 <= neighbour < TRIM_CODES and neighbour not in readings:
        return [neighbour]
    return []


def first_free_edge(after):
    """First clock edge whose coarse code can still be set after a given time."""
    return int(np.ceil((after + CD_SETUP + EDGE) / PERIOD))


class TrimReplay:
    """The trim so far, replayed from its table.

    The schedule depends only on the readings, so each round of the ngspice run
    recomputes it from the table written at its stop.
    """

    def __init__(self, table, supply, word=ISOLATED_WORD, probe=TRIM_PROBE_LAUNCH):
        self.readings = {}
        self.launch_edge = {}
        self.settings = [(0, TRIM_PROBE_CODE)]
        self.pending = []
        self.until = None
        self.free_edge = None
        self.rounds = 0
        end = table["time"][-1]
        edge = probe
        batch = next_codes({})
        while batch:
            if self.rounds == TRIM_ROUNDS:
                print(f"trim: no rounds left, codes {batch} stay unread")
                break
            reads = [read_time(edge + i + 1) for i in range(len(batch))]
            if reads[-1] > end:
                self.pending = batch
                self.until = reads[-1] + STOP_MARGIN
                self.settings += [(edge + i, code) for i, code in enumerate(batch)]
                break
            for i, code in enumerate(batch):
                self.settings.append((edge + i, code))
                self.readings[code] = read_word(table, reads[i], supply / 2, word)
                self.launch_edge[code] = edge + i
            self.rounds += 1
            edge = first_free_edge(reads[-1] + STOP_MARGIN)
            batch = next_codes(self.readings)
        if not self.pending:
            self.free_edge = edge

    @property
    def done(self):
        return not self.pending

    def cd_pwl(self, bit, supply, later=()):
        """CD pin waveform of every code setting so far and of later ones, ramped with the supply."""
        level = (TRIM_PROBE_CODE >> bit) & 1
        points = [0.0, 0.0, SUPPLY_RAMP, level * supply]
        for edge, code in self.settings[1:] + list(later):
            new = (code >> bit) & 1
            if new == level:
                continue
            at = edge * PERIOD - CD_SETUP
            points += [at, level * supply, at + EDGE, new * supply]
            level = new
        return pwl(points)

    def choice(self):
        if not self.readings:
            raise MeasureError("the trim read no code")
        return measure.choose_trim(self.readings, target=TRIM_TARGET)


# Read one sampler word and its polarity, by default from the isolated outputs
def read_word(table, at, threshold, word=ISOLATED_WORD):
    polarity_name, sample_name = word
    time = table["time"]
    samples = [measure.column(table, sample_name.format(i)) for i in range(TAPS)]
    polarity = measure.levels_at(time, [measure.column(table, polarity_name)], at, threshold)[0]
    return measure.tap_reading(measure.levels_at(time, samples, at, threshold), polarity)


class Stimulus:
    """Source waveforms of the trim and of the measured transient."""

    def __init__(self, kind, corner):
        self.kind = kind
        self.corner = corner

    @property
    def binding(self):
        """Only the specification's droop depth runs the quiet cycles."""
        return abs(self.corner.droop - BINDING_DROOP) < 1e-6

    def sweep_onsets(self):
        return [(SWEEP_FIRST_LAUNCH + SWEEP_SPACING * i + phase) * PERIOD
                for i, phase in enumerate(SWEEP_PHASES)]

    def onset_edge(self):
        return DETECT_ONSET_EDGE if self.binding else STRETCH_ONSET_EDGE

    def stop(self, first=None):
        """End of the measured transient; first is the step or sweep's first launch edge."""
        if self.kind == "detect":
            return (DETECT_STOP if self.binding else STRETCH_STOP) * PERIOD
        if self.kind == "step":
            return measured_stop("step", STEP_FIRST_LAUNCH if first is None else first)
        if self.kind == "sweep":
            return self.sweep_onsets()[-1] + 4 * PERIOD
        if self.kind == "supply":
            return measured_stop("supply", SWEEP_FIRST_LAUNCH_AT_POWER_UP if first is None else first)
        if self.kind == "vddstep":
            return VDDSTEP_STOP * PERIOD
        return WAKE_STOP * PERIOD

    def clock(self, supply):
        return f"0 {supply:g} {PERIOD - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e}"

    def enable(self, supply):
        at = enable_at(self.kind)
        return pwl([0, 0, at, 0, at + EDGE, supply])

    def grid(self, vdd, measured=True, first=None):
        """Grid source; a measurement that continues the trim gives its first launch edge."""
        if self.kind == "step" and measured:
            at = step_drop_at(STEP_FIRST_LAUNCH if first is None else first)
            return pwl([0, 0, SUPPLY_RAMP, vdd, at, vdd, at + 1e-9, vdd - 0.2])
        if self.kind == "supply" and measured:
            return self.sweep_steps(vdd, first)
        return pwl([0, 0, SUPPLY_RAMP, vdd])

    def supply(self, vclean, measured=True, first=None):
        if self.kind == "supply" and measured:
            return self.sweep_steps(vclean, first)
        if self.kind == "vddstep" and measured:
            step = vddstep_size(vclean)
            down, back = (edge * PERIOD - 1e-9 for edge in (VDDSTEP_DOWN_EDGE, VDDSTEP_BACK_EDGE))
            return pwl([0, 0, SUPPLY_RAMP, vclean, down - 1e-9, vclean, down, vclean + step,
                        back - 1e-9, vclean + step, back, vclean])
        return pwl([0, 0, SUPPLY_RAMP, vclean])

    @staticmethod
    def sweep_steps(start, first):
        if first is None:
            return supply_steps()
        return supply_steps(first, start=start)

    def laser(self, *onsets):
        alpha = laser_alpha(self.corner.vdd, self.corner.droop)
        points = [0, 0]
        for onset in onsets:
            points += [onset - 0.5e-9, 0, onset + 0.5e-9, alpha,
                       onset + DROOP_WIDTH - 0.5e-9, alpha, onset + DROOP_WIDTH + 0.5e-9, 0]
        return pwl(points)


# Subcircuit definitions of a netlist, by name, with the other lines kept apart
def subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"netlist {path} is missing")
    definitions = []
    other = []
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"{path}:{number}: a .subckt inside another or without a name")
            current = (words[1].lower(), f"{path}:{number}", [line])
        elif current is not None:
            current[2].append(line)
            if keyword == ".ends":
                definitions.append(current)
                current = None
        else:
            other.append(line)
    if current is not None:
        raise MeasureError(f"{current[1]}: .subckt {current[0]} has no .ends")
    return definitions, other


def body(lines):
    """A definition as ngspice reads it: no comments, case or spacing."""
    kept = []
    for line in lines:
        text = line.split("$")[0].strip().lower()
        if text and not text.startswith("*"):
            kept.append(" ".join(text.split()))
    return kept


def single_definitions(paths, out):
    """Write the netlists with each subcircuit once.

    signoff repeats a child cell's definition under each listed parent. An exact
    repeat is dropped; a second definition that differs fails, since ngspice
    would silently keep only one of them.
    """
    seen = {}
    lines = []
    for path in paths:
        definitions, other = subcircuits(path)
        lines += [line for line in other if line.strip()]
        for name, place, text in definitions:
            if name in seen:
                first_place, first_text = seen[name]
                if body(first_text) != body(text):
                    raise MeasureError(f"subcircuit {name} is defined at {first_place} and differently at {place}")
                continue
            seen[name] = (place, text)
            lines += text + [""]
    Path(out).write_text("\n".join(lines) + "\n")
    return sorted(seen)


SIMPLE_NET = re.compile(r"^[a-z_][a-z0-9_]*$")


def subcircuit_nets(lines):
    """Nets named in a definition's device and instance lines, ports left out."""
    nets = set()
    ports = set()
    for line in body(lines):
        words = line.split()
        if words[0] == ".subckt":
            ports.update(w for w in words[2:] if "=" not in w)
            continue
        if words[0] in (".ends", "+") or words[0].startswith("."):
            continue
        kind = words[0][0]
        if kind == "x":
            nodes = [w for w in words[1:] if "=" not in w][:-1]
        elif kind in "rcl":
            nodes = words[1:3]
        elif kind == "m":
            nodes = words[1:5]
        else:
            continue
        nets.update(nodes)
    return nets - ports


def drawn_only_net(netlist, schematic, cell="nt_core"):
    """One net of a cell in the simulated netlist that its schematic lacks, or None.

    Only an extracted layout has such nets, so reading one in the transient
    shows that the extracted definition is the one simulated.
    """
    found = {name: text for name, _, text in subcircuits(netlist)[0]}
    drawn = {name: text for name, _, text in subcircuits(schematic)[0]}
    if cell not in found or cell not in drawn:
        raise MeasureError(f"{cell} is not defined in both the netlist and its schematic")
    extra = subcircuit_nets(joined(found[cell])) - subcircuit_nets(joined(drawn[cell]))
    simple = sorted(net for net in extra if SIMPLE_NET.match(net))
    return simple[0] if simple else None


def joined(lines):
    """Continuation lines folded into the line they continue."""
    out = []
    for line in lines:
        stripped = line.strip()
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:]
        else:
            out.append(line)
    return out


def top_level(kind):
    return "nt_top" if kind in LOGIC_KINDS else "nt_sense"


def netlists(corner, kind):
    """The cells from signoff and the level above them, each subcircuit once."""
    out = corner.folder / "netlist.spice"
    top = top_level(kind)
    names = single_definitions([corner.netlist, ROOT / "spice" / f"{top}.sp"], out)
    for needed in ("nt_core", top, "nt_launch", "nt_tap", "nt_saff"):
        if needed not in names:
            raise MeasureError(f"no netlist defines {needed}")
    return [out]


# Drawn cells whose extracted nets the step bench reads, by figure name and instance
PROBED_CELLS = {"core": ("nt_core", "xtop.xcore"), "launch": ("nt_launch", "xtop.xlaunch")}


def extracted_probes(corner):
    """The vector of one extracted-only net of each probed cell, or None for a schematic."""
    probes = {}
    for figure, (cell, instance) in PROBED_CELLS.items():
        net = drawn_only_net(corner.folder / "netlist.spice", ROOT / "spice" / f"{cell}.sp", cell)
        probes[figure] = f"v({instance}.{net})" if net else None
    return probes


def read_plan_lines():
    return ["more", "pwl0", "pwl1", "pwl2", "until", "cd0", "cd1", "cd2", "laser", "grid", "clean"]


def trim_round(kind, saved, round_number):
    """Control lines of one trim round: plan, then resume to the next stop if needed."""
    lines = [
        f"wrdata trim.txt {saved}",
        f"shell {sys.executable} -m nervetap.macro plan trim.txt --kind {kind} "
        f"--round {round_number} --out plan.txt",
        "fopen fh plan.txt",
        *[f"fread {name} $fh length" for name in read_plan_lines()],
        "fclose $fh",
    ]
    return lines


def logic_lines(kind, logic_v):
    """Pins of the logic, its co-simulation through d_cosim, and the output cell that drives SEN."""
    sel = 3 if kind == "wake" else 0
    th = THRESHOLD_HALF_CODES
    cosim = ROOT / "build" / "cosim" / "nt_cosim.so"
    if not cosim.is_file():
        raise MeasureError(f"{cosim} is missing; run make cosim")
    samples = " ".join(f"qi{i}" for i in range(TAPS - 1, -1, -1))
    digital_samples = " ".join(f"d_qi{i}" for i in range(TAPS - 1, -1, -1))
    digital_code = " ".join(f"d_code{i}" for i in range(CODE_BITS - 1, -1, -1))
    observed_code = " ".join(f"code{i}" for i in range(CODE_BITS - 1, -1, -1))
    lines = [
        f"vsel1 sel1 0 DC {((sel >> 1) & 1) * logic_v}",
        f"vsel0 sel0 0 DC {(sel & 1) * logic_v}",
    ]
    for bit in range(4):
        lines.append(f"vth{bit} th{bit} 0 DC {((th >> bit) & 1) * logic_v}")
    lines += [
        "",
        "* macro",
        "xtop vdd vmon 0 clk en cd0 cd1 cd2 sen phi",
        "+ " + " ".join(f"qi{i}" for i in range(TAPS)) + " nt_top",
        "",
        "* logic",
        "* The logic's outputs follow its clock edge by a flip-flop's clock-to-output delay",
        f".model nt_logic d_cosim simulation=\"{cosim}\" delay={LOGIC_DELAY:.0e}",
        *logic_bridges(logic_v, routed_delays()),
        f".model from_logic dac_bridge out_low=0 out_high={logic_v} t_rise=100p t_fall=100p",
        ".model observe dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
        "aclock [clk] [d_clk] to_logic_clock",
        "apins [en sel1 sel0 th3 th2 th1 th0] [d_en d_sel1 d_sel0 d_th3 d_th2 d_th1 d_th0] to_logic",
        "aphase [phi] [d_phi] to_logic_phase",
        f"asamples [{samples}] [{digital_samples}] to_logic_samples",
        "alogic [d_clk d_en d_sel1 d_sel0 d_th3 d_th2 d_th1 d_th0 d_phi "
        f"{digital_samples}] [d_sen d_alarm d_valid {digital_code}] nt_logic",
        f"aobserve [d_alarm d_valid {digital_code}] [alarm valid {observed_code}] observe",
        "",
        "* output cell of the logic that drives the isolation enable, on VDD",
        "asen [d_sen] [senlogic] from_logic",
        "xsenn1 senb senlogic 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9",
        "xsenp1 senb senlogic vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6",
        "xsenn2 sen senb 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.2 ps=3.2",
        "xsenp2 sen senb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6",
        "csen sen 0 20f",
        "",
    ]
    return lines


def sense_lines():
    """The sensing path alone, its sampler outputs and PH read where they leave the core."""
    return [
        "",
        "* sensing path without the isolation gates and the logic",
        "xtop vdd vmon 0 clk en cd0 cd1 cd2 ph",
        "+ " + " ".join(f"q{i}" for i in range(TAPS)) + " nt_sense",
        "",
    ]


def deck(kind, corner):
    """Netlist and control script of one whole-macro bench.

    The measured transient follows the trim in the same circuit, with its
    sources altered and no reset, so the die keeps its mismatch draw and the
    kit's subcircuits are expanded once. At the trim's own supply and
    temperature, step and the supply sweep go on in the trim's transient.
    """
    stimulus = Stimulus(kind, corner)
    trim_v = TRIM_SUPPLY
    logic_v = 1.8
    start = TrimReplay({"time": np.array([0.0])}, trim_v, word_names(kind), probe_launch(kind))

    lines = [
        f"nervetap {kind} bench",
        f".include {corner.header}",
        *[f".include {path}" for path in netlists(corner, kind)],
        ".option klu",
        "* Every bench steps at trtol 1, which the XSPICE devices of the co-simulated",
        "* logic force; a looser step moved readings by up to 5 codes.",
        ".option trtol=1",
        "",
        "* monitored grid and laser photocurrent (pulse carries the scale alpha)",
        f"vgrid gridsrc 0 PWL({stimulus.grid(trim_v, measured=False)})",
        f"rgrid gridsrc vmon {GRID_OHMS}",
        "cgrid vmon 0 10p",
        "vpulse pulse 0 PWL(0 0 1e-6 0)",
        f"blaser vmon 0 I = ({LASER_A}*v(vmon) + {LASER_B}) * v(pulse)",
        "",
        "* clean supply",
        "* Every supply ramps up from 0 V, so the operating point is all-zero and",
        "* no latch starts from a failed one.",
        f"vvdd vddsrc 0 PWL({stimulus.supply(trim_v, measured=False)})",
        "rvdd vddsrc vdd 1",
        "",
        "* clock and pins through their source impedance",
        f"vclk clksrc 0 PULSE({stimulus.clock(trim_v)})",
        "rclk clksrc clk 100",
        f"ven ensrc 0 PWL({stimulus.enable(trim_v)})",
        "ren ensrc en 1k",
    ]
    for bit in range(3):
        lines.append(f"vcd{bit} cdsrc{bit} 0 PWL({start.cd_pwl(bit, trim_v)})")
        lines.append(f"rcd{bit} cdsrc{bit} cd{bit} 1k")
    logic = kind in LOGIC_KINDS
    lines += logic_lines(kind, logic_v) if logic else sense_lines()

    polarity_name, sample_name = word_names(kind)
    word_vectors = f"{polarity_name} " + " ".join(sample_name.format(i) for i in range(TAPS))
    logic_vectors = "v(alarm) v(valid) " + " ".join(f"v(code{i})" for i in range(CODE_BITS)) + " " if logic else ""
    saved = (f"v(clk) v(en) v(vmon) {logic_vectors}v(xtop.launch) v(xtop.sclk) "
             f"v(xtop.vline) v(xtop.vcln) v(pulse) i(vvdd) i(vgrid) {word_vectors} "
             + " ".join(f"v(xtop.xcore.out{tap})" for tap in PLOTTED_TAPS))
    if kind == "step":
        saved += "".join(f" {vector}" for vector in extracted_probes(corner).values() if vector)
    if kind == "vddstep":
        saved += " v(vdd)"

    # Trim rounds nest, each one resuming the paused transient only if its plan asks
    control = trim_round(kind, saved, 1)
    for round_number in range(2, TRIM_ROUNDS + 1):
        control += [
            "if $more = 1",
            *[f"alter @vcd{bit}[pwl] = [ $pwl{bit} ]" for bit in range(3)],
            "delete all",
            "stop when time > $until",
            "resume",
            *trim_round(kind, saved, round_number),
        ]
    control += ["end"] * (TRIM_ROUNDS - 1)

    if continues(kind, corner):
        # Measure on in the trim's transient, from the die's code on
        measure_lines = [
            *[f"alter @vcd{bit}[pwl] = [ $pwl{bit} ]" for bit in range(3)],
            "alter @vgrid[pwl] = [ $grid ]",
            *(["alter @vvdd[pwl] = [ $clean ]"] if kind == "supply" else []),
            "delete all",
            "stop when time > $until",
            "resume",
        ]
    else:
        # Start again from power-up at the corner
        vclean = corner.vclean
        measure_lines = [
            "delete all",
            f"alter @vvdd[pwl] = [ {stimulus.supply(vclean)} ]",
            f"alter @vgrid[pwl] = [ {stimulus.grid(corner.vdd)} ]",
            f"alter @vclk[pulse] = [ {stimulus.clock(vclean)} ]",
            f"alter @ven[pwl] = [ {stimulus.enable(vclean)} ]",
            *[f"alter @vcd{bit}[pwl] = [ 0 0 {SUPPLY_RAMP:.4e} $cd{bit} ]" for bit in range(3)],
        ]
        if kind == "detect":
            measure_lines.append("alter @vpulse[pwl] = [ $laser ]")
        if kind == "sweep":
            measure_lines.append(f"alter @vpulse[pwl] = [ {stimulus.laser(*stimulus.sweep_onsets())} ]")
        measure_lines += [
            f"option temp={corner.temp}",
            f"tran {TRAN_STEP} {stimulus.stop():.4e}",
        ]

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={TRIM_TEMP}",
        f"save {saved}",
        f"stop when time > {read_time(probe_launch(kind) + 1) + STOP_MARGIN:.4e}",
        f"tran {TRAN_STEP} {trim_stop(kind, continues(kind, corner)):.4e}",
        *control,
        *measure_lines,
        f"wrdata run.txt {saved}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def clock_edges(table):
    time = table["time"]
    clk = measure.column(table, "v(clk)")
    return measure.crossings(time, clk, 0.5 * clk.max(), "rise")


# Launch and sampler-clock delays after one clock edge
def launch_timing(table, edge_number):
    time = table["time"]
    edges = clock_edges(table)
    edge = edges[np.argmin(abs(edges - edge_number * PERIOD))]
    launch = measure.column(table, "v(xtop.launch)")
    sclk = measure.column(table, "v(xtop.sclk)")
    half = 0.5 * sclk.max()
    launches = np.sort(np.concatenate([measure.crossings(time, launch, half, "rise"),
                                       measure.crossings(time, launch, half, "fall")]))
    sclk_rises = measure.crossings(time, sclk, half, "rise")
    after_launch = launches[launches > edge]
    after_sclk = sclk_rises[sclk_rises > edge]
    if not len(after_launch) or not len(after_sclk):
        raise MeasureError(f"no launch or sampler clock after clock edge {edge_number}")
    return after_launch[0] - edge, after_sclk[0] - edge


def detect_onset(trim, launch_edge, onset_edge):
    """Droop onset just after the sampling edge that follows clock edge onset_edge.

    The onset sweep at typical found the longest latency for an onset just
    after a sampling edge, which only the next launch can see.
    """
    t_launch, t_sclk = launch_timing(trim, launch_edge)
    return onset_edge * PERIOD + t_sclk + ONSET_AFTER_SAMPLING


# Figures of each measured transient
def vddstep_size(vclean):
    """Signed VDD step: down, or up from the bottom of the supply range."""
    return VDDSTEP_SIZE if vclean < 1.7 else -VDDSTEP_SIZE


def vddstep_figures(run):
    """Alarms at the decisions before the VDD step, after it and after the step back."""
    time = run["time"]
    alarm = measure.column(run, "v(alarm)")
    valid = measure.column(run, "v(valid)")
    valid_rises = measure.crossings(time, valid, 0.5, "rise")
    down, back = VDDSTEP_DOWN_EDGE * PERIOD, VDDSTEP_BACK_EDGE * PERIOD
    if not len(valid_rises) or valid_rises[0] > down - PERIOD:
        raise MeasureError("the logic was not valid before the VDD step")
    if time[-1] < VDDSTEP_STOP * PERIOD - PERIOD:
        raise MeasureError("the run ended before the last decision after the step back")
    decisions = [t + 2e-9 for t in clock_edges(run) if t >= valid_rises[0] - 1e-9]
    windows = {"before": (0, down), "after_step": (down, back), "after_back": (back, time[-1])}
    vdd = measure.column(run, "v(vdd)")
    figures = {"vdd_step_mv": 1e3 * (measure.value_at(time, vdd, back - 2e-9) - measure.value_at(time, vdd, down - 3e-9))}
    readings = {}
    for name, (start, stop) in windows.items():
        inside = [t for t in decisions if start <= t < stop]
        figures[f"decisions_{name}"] = len(inside)
        figures[f"alarms_{name}"] = measure.count_alarms(time, alarm, inside, 0.5)
        readings[name] = [logic_code(run, t) for t in inside]

    # Readings against the last one before the step
    if not readings["before"]:
        raise MeasureError("no decision before the VDD step")
    base = readings["before"][-1]
    after = readings["after_step"] + readings["after_back"]
    figures["reading_before"] = base
    figures["largest_rise_codes"] = max(reading - base for reading in after)
    figures["largest_fall_codes"] = max(base - reading for reading in after)
    return figures


def logic_code(run, at):
    """The logic's reading output at a time, from its code bits."""
    return sum(int(measure.value_at(run["time"], measure.column(run, f"v(code{bit})"), at) > 0.5) << bit
               for bit in range(CODE_BITS))


def detect_figures(run, onset, quiet_cycles=True):
    time = run["time"]
    alarm = measure.column(run, "v(alarm)")
    valid = measure.column(run, "v(valid)")
    edges = clock_edges(run)
    en = measure.column(run, "v(en)")
    en_rise = measure.crossings(time, en, 0.5 * en.max(), "rise")[0]
    valid_rises = measure.crossings(time, valid, 0.5, "rise")
    if not len(valid_rises) or valid_rises[0] > onset:
        raise MeasureError("the logic was not valid before the droop")
    figures = {
        "droop_mv": 1e3 * measure.droop_depth(time, measure.column(run, "v(vmon)"), onset, DROOP_WIDTH),
        "run_cycles": (time[-1] - en_rise) / PERIOD,
    }
    if quiet_cycles:
        quiet = [t + 2e-9 for t in edges if valid_rises[0] - 1e-9 <= t < onset]
        figures["quiet_decisions"] = len(quiet)
        figures["false_alarms"] = measure.count_alarms(time, alarm, quiet, 0.5)
    latency = measure.latency_cycles(measure.crossings(time, alarm, 0.5, "rise"), onset, PERIOD)
    if latency is not None:
        figures["latency_cycles"] = latency
    return figures


def step_figures(run, supply, first=STEP_FIRST_LAUNCH, word=ISOLATED_WORD):
    nominal_edges, low_edges = step_reads(first)
    nominal = [read_word(run, read_time(edge), supply / 2, word) for edge in nominal_edges]
    low = [read_word(run, read_time(edge), supply / 2, word) for edge in low_edges]
    falls = [n - lo for n, lo in zip(nominal, low)]
    return {
        "code": nominal,
        "fall": falls,
        "fall_ok": int(min(falls) >= 2),
        "parity_codes": abs(nominal[0] - nominal[1]),
    }


def supply_figures(run, first=SWEEP_FIRST_LAUNCH_AT_POWER_UP, word=ISOLATED_WORD):
    """Rising and falling readings at each level of the supply sweep."""
    figures = {"reading_rise": [], "reading_fall": []}
    time = run["time"]
    for level, edges in enumerate(supply_reads(first)):
        by_polarity = {}
        for edge in edges:
            at = read_time(edge)
            # PH is high in a word that a falling launch left
            polarity = measure.levels_at(time, [measure.column(run, word[0])], at, TRIM_SUPPLY / 2)[0]
            by_polarity["fall" if polarity else "rise"] = read_word(run, at, TRIM_SUPPLY / 2, word)
        if len(by_polarity) != 2:
            raise MeasureError(f"both reads at {SWEEP_SUPPLIES[level]} V had the same polarity")
        figures["reading_rise"].append(by_polarity["rise"])
        figures["reading_fall"].append(by_polarity["fall"])
    return figures


def wake_figures(run):
    time = run["time"]
    en = measure.column(run, "v(en)")
    en_rise = measure.crossings(time, en, 0.5 * en.max(), "rise")[0]
    valid_rises = measure.crossings(time, measure.column(run, "v(valid)"), 0.5, "rise")
    figures = {}
    if len(valid_rises):
        figures["cycles"] = (valid_rises[0] - en_rise) / PERIOD
    vmon = measure.column(run, "v(vmon)")
    before = measure.value_at(time, vmon, en_rise - 1e-9)
    wake_window = (time >= en_rise) & (time <= en_rise + 5 * PERIOD)
    figures["grid_dip_mv"] = 1e3 * float(before - vmon[wake_window].min())

    # The running line dips the grid every cycle; its last cycles give that ripple
    settled = time >= time[-1] - RIPPLE_CYCLES * PERIOD
    figures["ripple_mv"] = 1e3 * float(before - vmon[settled].min())
    supply = -measure.column(run, "i(vvdd)")
    figures["vdd_inrush_ma"] = 1e3 * moving_peak(time, supply, wake_window, 1e-9)
    return figures


def moving_peak(time, values, mask, width):
    """Largest mean of a waveform over any window of the given width inside mask."""
    t = time[mask]
    v = values[mask]
    grid = np.arange(t[0], t[-1], width / 20)
    sampled = np.interp(grid, t, v)
    count = 20
    if len(sampled) < count:
        raise MeasureError("the window is shorter than the averaging width")
    kernel = np.ones(count) / count
    return float(np.convolve(sampled, kernel, mode="valid").max())


def sweep_figures(run, onsets):
    """Latency of each droop of the sweep, up to the next onset."""
    time = run["time"]
    rises = measure.crossings(time, measure.column(run, "v(alarm)"), 0.5, "rise")
    figures = {}
    for index, onset in enumerate(onsets):
        end = onsets[index + 1] if index + 1 < len(onsets) else time[-1]
        phase = SWEEP_PHASES[index]
        later = [t for t in rises if onset <= t < end]
        figures[f"latency_phase_{phase:.1f}"] = (later[0] - onset) / PERIOD if later else float("nan")
    return figures


# One trim round inside the ngspice run: write what the control script reads next
def first_launch(kind, corner, replay):
    """First launch edge of the step or sweep measurement, or None for the other benches."""
    if continues(kind, corner):
        return continued_first_launch(kind, replay.free_edge)
    return {"step": STEP_FIRST_LAUNCH, "supply": SWEEP_FIRST_LAUNCH_AT_POWER_UP}.get(kind)


def plan(table_path, kind, round_number, out):
    trim = measure.read_table(table_path)
    replay = TrimReplay(trim, TRIM_SUPPLY, word_names(kind), probe_launch(kind))
    words = ["0"] * len(read_plan_lines())
    if not replay.done:
        words[0] = "1"
        words[1:4] = [replay.cd_pwl(bit, TRIM_SUPPLY) for bit in range(3)]
        words[4] = f"{replay.until:.6e}"
        print(f"trim round {round_number}: read codes {replay.pending} next")
    else:
        code, reading = replay.choice()
        corner = Corner()
        stimulus = Stimulus(kind, corner)
        words[5:8] = [f"{bit * corner.vclean:g}" for bit in bits(code)]
        if kind == "detect":
            onset = detect_onset(trim, replay.launch_edge[code], stimulus.onset_edge())
            words[8] = stimulus.laser(onset)
        if continues(kind, corner):
            first = first_launch(kind, corner, replay)
            setting = [(replay.free_edge, code)]
            words[1:4] = [replay.cd_pwl(bit, TRIM_SUPPLY, setting) for bit in range(3)]
            words[4] = f"{stimulus.stop(first):.6e}"
            words[9] = stimulus.grid(corner.vdd, first=first)
            words[10] = stimulus.supply(corner.vclean, first=first)
            print(f"trim round {round_number}: code {code} reads {reading}; "
                  f"measuring on from launch edge {first}")
        else:
            print(f"trim round {round_number}: code {code} reads {reading}")
    Path(out).write_text("\n".join(words) + "\n")


def run_ngspice(folder, deck_name, log_path, env=None):
    """Run one deck in batch mode in its folder, on one thread, and return its log; a non-zero
    exit or an error line in the log (a failed .meas, a time step too small) fails the run."""
    # Select the kit's compatibility mode before the netlist is read; left to
    # the netlist, subcircuit expansion of the whole macro takes over a minute.
    (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    log_text = Path(log_path).read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log_path}")
    for marker in ("Error", "error:", "Timestep too small", "failed:"):
        if marker in log_text:
            raise MeasureError(f"ngspice reported '{marker}'; see {log_path}")
    return log_text


def run_bench(kind):
    corner = Corner()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{kind}.sp"
    deck_path.write_text(deck(kind, corner))
    print(f"{kind}: corner {corner.name}, deck {deck_path}", flush=True)

    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
    log_text = run_ngspice(folder, deck_path.name, folder / f"{kind}.log", env)

    trim = measure.read_table(folder / "trim.txt")
    word = word_names(kind)
    replay = TrimReplay(trim, TRIM_SUPPLY, word, probe_launch(kind))
    if not replay.done:
        raise MeasureError(f"the trim stopped before reading codes {replay.pending}")
    code, reading = replay.choice()
    print("trim readings by code: " + ", ".join(f"{c}:{r}" for c, r in sorted(replay.readings.items())))
    run = measure.read_table(folder / "run.txt")

    figures = {"coarse_code": code, "trim_reading": reading}
    first = first_launch(kind, corner, replay)
    if continues(kind, corner):
        print(f"measured in the trim's transient from launch edge {first}")
    if kind == "detect":
        stimulus = Stimulus(kind, corner)
        onset = detect_onset(trim, replay.launch_edge[code], stimulus.onset_edge())
        figures.update(detect_figures(run, onset, quiet_cycles=stimulus.binding))
        if "latency_cycles" not in figures:
            print("no alarm followed the droop before the end of the run")
    elif kind == "step":
        figures.update(step_figures(run, corner.vclean, first, word))
        for figure, vector in extracted_probes(corner).items():
            figures[f"extracted_{figure}"] = int(vector is not None and vector in run)
            if vector:
                print(f"{vector} of the extracted {figure} read in the transient")
    elif kind == "wake":
        figures.update(wake_figures(run))
    elif kind == "vddstep":
        figures.update(vddstep_figures(run))
    elif kind == "supply":
        figures.update(supply_figures(run, first, word))
        figures["first_launch"] = first
    elif kind == "sweep":
        t_launch, t_sclk = launch_timing(trim, replay.launch_edge[code])
        print(f"launch {t_launch * 1e9:.3f} ns and sampler clock {t_sclk * 1e9:.3f} ns after the clock edge")
        figures.update(sweep_figures(run, Stimulus(kind, corner).sweep_onsets()))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["detect", "step", "wake", "sweep", "supply", "vddstep", "plan"])
    parser.add_argument("table", nargs="?", help="trim table, for plan")
    parser.add_argument("--kind", default="detect")
    parser.add_argument("--round", type=int, default=1, help="trim round, for plan")
    parser.add_argument("--out", help="file for the next trim round or the choice, for plan")
    args = parser.parse_args(argv)
    try:
        if args.action == "plan":
            if not args.table or not args.out:
                raise MeasureError("plan needs a trim table and --out")
            plan(args.table, args.kind, args.round, args.out)
        else:
            print_figures(run_bench(args.action))
    except MeasureError as error:
        print(f"{args.action} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
