"""Whole-macro benches: trim the die, then run the measured transient."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from nervetap import measure
from nervetap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
# EN rises after the first clock edge, so the logic latches SEL and TH once
EN_AT = 1.5 * PERIOD
SUPPLY_RAMP = 2e-9
EDGE = 100e-12
TRIM_CODES = 8
TRIM_FIRST_LAUNCH = 6
TRIM_TEMP = 27.0
TRIM_SUPPLY = 1.8
LASER_A = 0.25
LASER_B = 0.55
GRID_OHMS = 50.0
DROOP_WIDTH = 20e-9
THRESHOLD_HALF_CODES = 3
CODE_BITS = 7
LOGIC_DELAY = 300e-12
PLOTTED_TAPS = (0, 24, 47)

# Clock edges of each measured transient (edge k at k periods)
DETECT_ONSET_LAUNCH = 44
DETECT_STOP = 50.5
STEP_NOMINAL_READS = (8, 9)
STEP_DROP_AT = 9.3
STEP_LOW_READS = (12, 13)
STEP_STOP = 13.6
WAKE_STOP = 21.5


def trim_read_edge(code):
    return TRIM_FIRST_LAUNCH + 2 + code


def trim_stop():
    return (trim_read_edge(TRIM_CODES - 1) + 0.6) * PERIOD


class Corner:
    """Corner settings that signoff passes in the environment."""

    def __init__(self, env=os.environ):
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.vclean = float(env.get("SIGNOFF_VCLEAN", env["SIGNOFF_VDD"]))
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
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


def trim_pwl(bit, supply):
    """CD pin waveform: code c set 1 ns before the edge that launches it."""
    points = [0.0, 0.0]
    for code in range(1, TRIM_CODES):
        at = (TRIM_FIRST_LAUNCH + code) * PERIOD - 1e-9
        points += [at, ((code - 1) >> bit) & 1, at + EDGE, (code >> bit) & 1]
    return " ".join(f"{value:.4e}" if i % 2 == 0 else f"{value * supply:g}"
                    for i, value in enumerate(points))


def pwl(points):
    return " ".join(f"{value:.6e}" for value in points)


class Stimulus:
    """Source waveforms of the trim and of the measured transient."""

    def __init__(self, kind, corner):
        self.kind = kind
        self.corner = corner

    def clock(self, supply):
        return f"0 {supply:g} {PERIOD - EDGE / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e}"

    def enable(self, supply):
        return pwl([0, 0, EN_AT, 0, EN_AT + EDGE, supply])

    def grid(self, vdd, measured=True):
        if self.kind == "step" and measured:
            at = STEP_DROP_AT * PERIOD
            return pwl([0, 0, SUPPLY_RAMP, vdd, at, vdd, at + 1e-9, vdd - 0.2])
        return pwl([0, 0, SUPPLY_RAMP, vdd])

    def supply(self, vclean):
        return pwl([0, 0, SUPPLY_RAMP, vclean])

    def laser(self, onset):
        alpha = laser_alpha(self.corner.vdd, self.corner.droop)
        return pwl([0, 0, onset - 0.5e-9, 0, onset + 0.5e-9, alpha,
                    onset + DROOP_WIDTH - 0.5e-9, alpha, onset + DROOP_WIDTH + 0.5e-9, 0])


def deck(kind, corner):
    """Netlist and control script of one whole-macro bench.

    The measured transient follows the trim in the same circuit, with its
    sources altered and no reset, so the die keeps its mismatch draw and the
    kit's subcircuits are expanded once.
    """
    sel = 3 if kind == "wake" else 0
    th = THRESHOLD_HALF_CODES
    cosim = ROOT / "build" / "cosim" / "nt_cosim.so"
    if not cosim.is_file():
        raise MeasureError(f"{cosim} is missing; run make cosim")
    stimulus = Stimulus(kind, corner)
    trim_v = TRIM_SUPPLY
    logic_v = 1.8
    samples = " ".join(f"qi{i}" for i in range(63, -1, -1))
    digital_samples = " ".join(f"d_qi{i}" for i in range(63, -1, -1))
    digital_code = " ".join(f"d_code{i}" for i in range(CODE_BITS - 1, -1, -1))
    observed_code = " ".join(f"code{i}" for i in range(CODE_BITS - 1, -1, -1))
    stop2 = {"detect": DETECT_STOP, "step": STEP_STOP, "wake": WAKE_STOP}[kind] * PERIOD

    lines = [
        f"nervetap {kind} bench",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT}/spice/nt_core.sp",
        f".include {ROOT}/spice/nt_top.sp",
        ".option klu",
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
        f"vvdd vddsrc 0 PWL({stimulus.supply(trim_v)})",
        "rvdd vddsrc vdd 1",
        "",
        "* clock and pins through their source impedance",
        f"vclk clksrc 0 PULSE({stimulus.clock(trim_v)})",
        "rclk clksrc clk 100",
        f"ven ensrc 0 PWL({stimulus.enable(trim_v)})",
        "ren ensrc en 1k",
    ]
    for bit in range(3):
        lines.append(f"vcd{bit} cdsrc{bit} 0 PWL({trim_pwl(bit, trim_v)})")
        lines.append(f"rcd{bit} cdsrc{bit} cd{bit} 1k")
    lines += [
        f"vsel1 sel1 0 DC {((sel >> 1) & 1) * logic_v}",
        f"vsel0 sel0 0 DC {(sel & 1) * logic_v}",
    ]
    for bit in range(4):
        lines.append(f"vth{bit} th{bit} 0 DC {((th >> bit) & 1) * logic_v}")
    lines += [
        "",
        "* macro",
        "xtop vdd vmon 0 clk en cd0 cd1 cd2 sen phi",
        "+ " + " ".join(f"qi{i}" for i in range(64)) + " nt_top",
        "",
        "* logic",
        "* The logic's outputs follow its clock edge by a flip-flop's clock-to-output delay",
        f".model nt_logic d_cosim simulation=\"{cosim}\" delay={LOGIC_DELAY:.0e}",
        f".model to_logic adc_bridge in_low={logic_v / 2} in_high={logic_v / 2} "
        "rise_delay=10p fall_delay=10p",
        f".model from_logic dac_bridge out_low=0 out_high={logic_v} t_rise=100p t_fall=100p",
        ".model observe dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p",
        "apins [clk en sel1 sel0 th3 th2 th1 th0 phi] "
        "[d_clk d_en d_sel1 d_sel0 d_th3 d_th2 d_th1 d_th0 d_phi] to_logic",
        f"asamples [{samples}] [{digital_samples}] to_logic",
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

    code_vectors = " ".join(f"v(code{i})" for i in range(CODE_BITS))
    saved = (f"v(clk) v(en) v(vmon) v(alarm) v(valid) {code_vectors} v(xtop.launch) v(xtop.sclk) "
             "v(xtop.vline) v(xtop.vcln) v(pulse) i(vvdd) i(vgrid) "
             + " ".join(f"v(xtop.xcore.out{tap})" for tap in PLOTTED_TAPS))
    vclean = corner.vclean
    changes = [
        f"alter @vvdd[pwl] = [ {stimulus.supply(vclean)} ]",
        f"alter @vgrid[pwl] = [ {stimulus.grid(corner.vdd)} ]",
        f"alter @vclk[pulse] = [ {stimulus.clock(vclean)} ]",
        f"alter @ven[pwl] = [ {stimulus.enable(vclean)} ]",
    ]
    for bit in range(3):
        changes.append(f"alter @vcd{bit}[pwl] = [ 0 0 {SUPPLY_RAMP:.4e} $cd{bit} ]")
    if kind == "detect":
        changes.append("alter @vpulse[pwl] = [ $laser ]")

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={TRIM_TEMP}",
        f"save {saved}",
        f"tran 100p {trim_stop():.4e}",
        f"wrdata trim.txt {saved}",
        f"shell {sys.executable} -m nervetap.macro choose trim.txt --kind {kind} "
        f"--supply {vclean} --out choice.txt",
        "fopen fh choice.txt",
        "fread cd0 $fh length",
        "fread cd1 $fh length",
        "fread cd2 $fh length",
        "fread laser $fh length",
        "fclose $fh",
        *changes,
        f"option temp={corner.temp}",
        f"tran 100p {stop2:.4e}",
        f"wrdata run.txt {saved}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Readings of the trim transient, one per coarse-delay code
def trim_readings(table):
    time = table["time"]
    code_bits = [measure.column(table, f"v(code{i})") for i in range(CODE_BITS)]
    readings = {}
    for code in range(TRIM_CODES):
        at = trim_read_edge(code) * PERIOD + 5e-9
        readings[code] = measure.code_at(time, code_bits, at, 0.5)
    return readings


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


def choose(trim_table, kind):
    readings = trim_readings(trim_table)
    code, reading = measure.choose_trim(readings)
    t_launch, t_sclk = launch_timing(trim_table, TRIM_FIRST_LAUNCH + code)
    onset = DETECT_ONSET_LAUNCH * PERIOD + 0.5 * (t_launch + PERIOD + t_sclk)
    return code, reading, readings, onset


# Figures of each measured transient
def detect_figures(run, onset):
    time = run["time"]
    alarm = measure.column(run, "v(alarm)")
    valid = measure.column(run, "v(valid)")
    edges = clock_edges(run)
    en = measure.column(run, "v(en)")
    en_rise = measure.crossings(time, en, 0.5 * en.max(), "rise")[0]
    valid_rises = measure.crossings(time, valid, 0.5, "rise")
    if not len(valid_rises) or valid_rises[0] > onset:
        raise MeasureError("the logic was not valid before the droop")
    quiet = [t + 2e-9 for t in edges if valid_rises[0] - 1e-9 <= t < onset]
    figures = {
        "quiet_decisions": len(quiet),
        "false_alarms": measure.count_alarms(time, alarm, quiet, 0.5),
        "droop_mv": 1e3 * measure.droop_depth(time, measure.column(run, "v(vmon)"), onset, DROOP_WIDTH),
        "run_cycles": (time[-1] - en_rise) / PERIOD,
    }
    latency = measure.latency_cycles(measure.crossings(time, alarm, 0.5, "rise"), onset, PERIOD)
    if latency is not None:
        figures["latency_cycles"] = latency
    return figures


def read_code(run, edge):
    time = run["time"]
    code_bits = [measure.column(run, f"v(code{i})") for i in range(CODE_BITS)]
    return measure.code_at(time, code_bits, edge * PERIOD + 5e-9, 0.5)


def step_figures(run):
    nominal = [read_code(run, edge) for edge in STEP_NOMINAL_READS]
    low = [read_code(run, edge) for edge in STEP_LOW_READS]
    falls = [n - lo for n, lo in zip(nominal, low)]
    return {
        "code": nominal,
        "fall": falls,
        "fall_ok": int(min(falls) >= 2),
        "parity_codes": abs(nominal[0] - nominal[1]),
    }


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


def run_bench(kind):
    corner = Corner()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{kind}.sp"
    deck_path.write_text(deck(kind, corner))

    # Select the kit's compatibility mode before the netlist is read; left to
    # the netlist, subcircuit expansion of the whole macro takes over a minute.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    print(f"{kind}: corner {corner.name}, deck {deck_path}", flush=True)

    env = dict(os.environ)
    env["PYTHONPATH"] = str(ROOT) + os.pathsep + env.get("PYTHONPATH", "")
    log_path = folder / f"{kind}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    log_text = log_path.read_text()
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}; see {log_path}")
    for marker in ("Error", "error:", "Timestep too small"):
        if marker in log_text:
            raise MeasureError(f"ngspice reported '{marker}'; see {log_path}")

    trim_table = measure.read_table(folder / "trim.txt")
    code, reading, readings, onset = choose(trim_table, kind)
    print("trim readings by code: " + ", ".join(f"{c}:{r}" for c, r in sorted(readings.items())))
    run = measure.read_table(folder / "run.txt")

    figures = {"coarse_code": code, "trim_reading": reading}
    if kind == "detect":
        figures.update(detect_figures(run, onset))
        if "latency_cycles" not in figures:
            print("no alarm followed the droop before the end of the run")
    elif kind == "step":
        figures.update(step_figures(run))
    elif kind == "wake":
        figures.update(wake_figures(run))
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["detect", "step", "wake", "choose"])
    parser.add_argument("table", nargs="?", help="trim table, for choose")
    parser.add_argument("--kind", default="detect")
    parser.add_argument("--out", help="file for the chosen code and laser pattern, for choose")
    parser.add_argument("--supply", type=float, default=TRIM_SUPPLY, help="CD pin level, for choose")
    args = parser.parse_args(argv)
    try:
        if args.action == "choose":
            if not args.table or not args.out:
                raise MeasureError("choose needs a trim table and --out")
            code, _, _, onset = choose(measure.read_table(args.table), args.kind)
            stimulus = Stimulus(args.kind, Corner())
            words = [f"{bit * args.supply:g}" for bit in bits(code)] + [stimulus.laser(onset)]
            Path(args.out).write_text("\n".join(words) + "\n")
        else:
            run_bench(args.action)
    except MeasureError as error:
        print(f"{args.action} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
