#!/usr/bin/env python3
"""Model bench: block runs at the corner, the real-number model fitted to them, and a short macro read."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

# Every file of a run stays in its run folder, so no bytecode is cached beside the sources.
sys.dont_write_bytecode = True
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import rw
from meas import rw_pattern as pattern
from meas import spice_raw
from meas.rw_pattern import BITS, Cycle
from meas.rw import crossings

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBRARY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.I)
MODEL_SOURCES = ("holdsense.sv", "hs_model_run.sv")
SEQUENCER_SOURCE = ROOT / "rtl" / "hs_wake_seq.sv"

KIT_CELLS_FILE = "kit_cells.spice"
TCLK_NS = 5.0
PARALLEL_RUNS = 3
RAMP_LEVEL = 0.95
LEAK_WINDOW = (4, 8)
PD_RELEASE_EDGE = 8

# block decks and the raw file that each writes
DECKS = {
    "path": ("benches/model_path.sp", "model_path.raw"),
    "macro": ("benches/model_macro.sp", "model_macro.raw"),
    "pd": ("benches/model_pd.sp", "model_pd.raw"),
}

PATH_READS = 4
PATH_NODES = {"clock": "clk", "wordline": "wl0", "sense_enable": "sae", "sense_output": "so",
              "sense_output_b": "sob", "output": "q"}
MACRO_STAGE_NODES = {"wordline": "xdut.wl0", "sense_enable": "xdut.sae", "sense_output": "xdut.so0",
                     "sense_output_b": "xdut.sob0"}

# lines that every bit's slice loads, as ports of hs_slice
SHARED_LINES = ("WL0", "PRE_N", "HOLD_N", "RSEL_N0", "RSEL_N1", "RSEL_N2", "RSEL_N3", "WSEL0",
                "WSEL1", "WSEL2", "WSEL3", "SAE", "WDEN")
OTHER_BITS = BITS - 1

# model parameters in the order of the model's table, with the figure that feeds each
PARAMETERS = (
    ("VDD_V", "vdd_v"),
    ("T_CLK_WL_NS", "t_clk_wl_ns"),
    ("T_WL_SAE_NS", "t_wl_sae_ns"),
    ("T_RESOLVE_NS", "t_resolve_ns"),
    ("T_OUT_RISE_NS", "t_out_rise_ns"),
    ("T_OUT_FALL_NS", "t_out_fall_ns"),
    ("T_RAMP_NS", "t_ramp_ns"),
    ("E_READ_PJ", "e_read_pj"),
    ("E_WRITE_PJ", "e_write_pj"),
    ("E_IDLE_PJ", "e_idle_pj"),
    ("I_PD_UA", "i_pd_ua"),
)
MODEL_FIGURES = ("model_access_ns", "model_wake_ns", "model_power_mw", "model_pd_current_ua",
                 "model_errors")


class ModelBenchError(Exception):
    pass


# macro sequence

def macro_cycles() -> list[Cycle]:
    """Reads of row 0, columns 0 and 1, whose preset words differ in every bit, then a write and idles."""
    first, second = (0, 0), (0, 1)
    if any(a == b for a, b in zip(pattern.preset_word(*first), pattern.preset_word(*second))):
        raise ModelBenchError("the two words read do not differ in every bit")
    return [
        Cycle("idle"),
        Cycle("read", *first),
        Cycle("read", *second),
        Cycle("read", *first),
        Cycle("read", *second),
        Cycle("write", 2, 0, pattern.final_word(2, 0)),
        Cycle("idle"),
        Cycle("idle"),
    ]


def macro_stimulus(sequence: list[Cycle]) -> str:
    lines = [f"* written by {Path(__file__).name} for one run", f".param model_cycles={len(sequence)}", ""]
    levels = pattern.input_levels(sequence)
    for pin in pattern.input_names():
        lines += pattern.pwl_source(pin, levels[pin], pattern.FIXED_INPUT_RAMP)
    lines.append("")
    for pin in pattern.input_names():
        lines += pattern.launch_state(pin, levels[pin][0])
    lines.append("")
    lines += pattern.preset_lines()
    lines += pattern.idle_state_lines(0)
    return "\n".join(lines) + "\n"


# deck assembly

def slice_wire_loads(netlist_text: str) -> dict[str, float]:
    """Capacitance in farads on each shared control line inside the extracted hs_slice, coupling
    capacitors counted in full on both of their nets."""
    found = re.search(r"^\.subckt hs_slice .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise ModelBenchError("the cell netlist holds no hs_slice")
    totals = dict.fromkeys(SHARED_LINES, 0.0)
    for line in found.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        value = spice_number(fields[3]) if len(fields) == 4 else math.nan
        if not 0 <= value < 1e-9:
            raise ModelBenchError(f"the extracted hs_slice holds a capacitor that cannot be read: {line}")
        for node in fields[1:3]:
            if node in totals:
                totals[node] += value
    if not totals["SAE"] > 0:
        raise ModelBenchError("the extracted hs_slice has no capacitance on SAE, so it is not extracted")
    return totals


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ModelBenchError(f"{text} is not a SPICE number")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def wire_load_include(loads: dict[str, float], copies: int = OTHER_BITS) -> str:
    lines = [f"* extracted wiring of {copies} more slices on the lines that the bits share"]
    for port, farads in loads.items():
        node = port.lower()
        lines.append(f"cslices_{node} {node} 0 {copies * farads * 1e15:.3f}f")
    return "\n".join(lines) + "\n"

def subcircuit(library_text: str, name: str) -> str:
    found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends.*?$", library_text, re.M | re.S | re.I)
    if not found:
        raise ModelBenchError(f"the kit library has no subcircuit {name}")
    return found.group(0)


def kit_cells(library_text: str, names) -> str:
    return "\n\n".join(subcircuit(library_text, name) for name in sorted(names)) + "\n"


def defined_subcircuits(text: str) -> set[str]:
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def resolve_root(text: str, folder: Path) -> str:
    """Put the project root in for $ROOT. A d_cosim program is linked into the run folder, because
    the model's sim_args must stay a short path."""
    def link(match: re.Match) -> str:
        target = ROOT / match.group(1)
        if not target.exists():
            raise ModelBenchError(f"{target} is missing, run make rtl")
        name = folder / target.name
        if name.is_symlink() or name.exists():
            name.unlink()
        name.symlink_to(target)
        return f'sim_args=["./{target.name}"]'

    text = re.sub(r'sim_args=\["\$ROOT/([^"]+)"\]', link, text)
    return text.replace("$ROOT", str(ROOT))


def assemble_deck(bench: Path, folder: Path, header: Path, netlist: Path) -> tuple[Path, set[str]]:
    """The bench's title, then the corner's models, the listed cells and the kit cells that the
    bench's own files use, then the bench. Project files that name $ROOT are copied into the run
    folder with it resolved. Returns the deck and the kit cells that it needs."""
    title, _, body = bench.read_text().partition("\n")
    lines = []
    needed = {name.lower() for name in KIT_CELL.findall(body)}
    for line in body.splitlines():
        included = re.match(r"^\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if included:
            source = ROOT / included.group(1)
            text = source.read_text()
            needed |= {name.lower() for name in KIT_CELL.findall(text)}
            if "$ROOT" in text:
                copy = folder / source.name
                copy.write_text(resolve_root(text, folder))
                line = f".include {copy}"
            else:
                line = f".include {source}"
        lines.append(line)
    deck = folder / bench.name
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}",
                               f".include {folder / KIT_CELLS_FILE}", *lines]) + "\n")
    return deck, needed


# simulation

@dataclass
class Run:
    name: str
    deck: Path
    raw: Path
    log: Path
    wall_s: float = 0.0
    memory_mb: float = 0.0
    points: int = 0
    status: int = 0


def run_decks(runs: list[Run], folder: Path, parallel: int = PARALLEL_RUNS) -> None:
    """ngspice on every deck, at most `parallel` at once, with each run's wall time and peak memory."""
    waiting = list(runs)
    active: dict[int, tuple[Run, float, object]] = {}
    while waiting or active:
        while waiting and len(active) < parallel:
            run = waiting.pop(0)
            log = open(run.log, "w")
            process = subprocess.Popen(["ngspice", "-b", str(run.deck)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            active[process.pid] = (run, time.monotonic(), log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in active:
            continue
        run, start, log = active.pop(pid)
        log.close()
        run.wall_s = time.monotonic() - start
        run.memory_mb = usage.ru_maxrss / 1024
        run.status = os.waitstatus_to_exitcode(status)

    failed = [run.name for run in runs if run.status != 0]
    if failed:
        raise ModelBenchError(f"ngspice failed on {', '.join(failed)} (see the logs in {folder})")
    for run in runs:
        text = run.log.read_text(errors="replace")
        if re.search(r"^\s*error", text, re.M | re.I):
            raise ModelBenchError(f"ngspice reported an error in {run.name}, see {run.log}")


def load_plot(run: Run) -> spice_raw.RawPlot:
    plot = spice_raw.read_plot(run.raw)
    run.points = plot.points
    return plot


def waveforms(plot: spice_raw.RawPlot, names: dict[str, str]) -> SimpleNamespace:
    """Named vectors of a plot, time in ns; every vector must be there and finite."""
    time_ns = plot.vector("time") * 1e9
    if len(time_ns) < 2 or np.any(np.diff(time_ns) <= 0):
        raise ModelBenchError(f"the plot '{plot.plotname}' has no increasing time axis")
    wave = SimpleNamespace(time=time_ns)
    for field, name in names.items():
        values = plot.vector(name)
        if not np.all(np.isfinite(values)):
            raise ModelBenchError(f"{name} holds values that are not finite")
        setattr(wave, field, values)
    return wave


def macro_waveforms(plot: spice_raw.RawPlot) -> SimpleNamespace:
    names = {"clock": pattern.CLOCK, "supply": pattern.SUPPLY,
             "supply_current": f"i({pattern.SUPPLY_SOURCE})", **MACRO_STAGE_NODES,
             **{f"q{bit}": pattern.output_node(bit) for bit in range(BITS)}}
    wave = waveforms(plot, names)
    wave.outputs = [getattr(wave, f"q{bit}") for bit in range(BITS)]
    return wave


# block figures

def first_after(time_ns, values, level, direction, start, end) -> float:
    found = crossings(time_ns, values, level, direction, start, end)
    if not len(found):
        raise ModelBenchError(f"no {direction} crossing of {level:.3f} V between {start:.3f} and {end:.3f} ns")
    return float(found[0])


def clock_rises(wave, vdd: float, count: int, tclk_ns: float) -> np.ndarray:
    rising = crossings(wave.time, wave.clock, vdd / 2, "rise")
    if len(rising) < count:
        raise ModelBenchError(f"CLK rises {len(rising)} times, the run needs {count}")
    nominal = (np.arange(count) + 1) * tclk_ns
    if np.any(np.abs(rising[:count] - nominal) > 0.25 * tclk_ns):
        raise ModelBenchError("CLK edges are not where the clock period puts them")
    return rising[:count]


def path_figures(wave, vdd: float, tclk_ns: float, edges) -> dict[str, float]:
    """Stage delays of the reads launched at these edges, the largest of each."""
    half = vdd / 2
    stages = {"t_clk_wl_ns": [], "t_wl_sae_ns": [], "t_resolve_ns": [], "t_out_rise_ns": [],
              "t_out_fall_ns": []}
    for edge in edges:
        end = edge + tclk_ns
        wordline = first_after(wave.time, wave.wordline, half, "rise", edge, end)
        sense = first_after(wave.time, wave.sense_enable, half, "rise", wordline, end)

        # the latch pulls one data line down, so exactly one of SO and SOB rises
        risen = []
        for output in (wave.sense_output, wave.sense_output_b):
            found = crossings(wave.time, output, half, "rise", sense, end)
            if len(found):
                risen.append(float(found[0]))
        if not risen:
            raise ModelBenchError(f"neither SO nor SOB rises after SAE at {sense:.3f} ns")
        resolved = min(risen)

        stages["t_clk_wl_ns"].append(wordline - edge)
        stages["t_wl_sae_ns"].append(sense - wordline)
        stages["t_resolve_ns"].append(resolved - sense)

        rises = crossings(wave.time, wave.output, half, "rise", edge, end)
        falls = crossings(wave.time, wave.output, half, "fall", edge, end)
        if len(rises) or len(falls):
            last_rise = rises[-1] if len(rises) else -math.inf
            last_fall = falls[-1] if len(falls) else -math.inf
            key = "t_out_rise_ns" if last_rise > last_fall else "t_out_fall_ns"
            stages[key].append(float(max(last_rise, last_fall)) - resolved)

    for key in ("t_out_rise_ns", "t_out_fall_ns"):
        if not stages[key]:
            raise ModelBenchError(f"Q never moved the way that {key} needs")
    return {key: max(values) for key, values in stages.items()}


def macro_stage_figures(wave, sequence: list[Cycle], vdd: float, tclk_ns: float) -> dict[str, float]:
    """The read-path stages of bit 0 inside the macro, to find where its access differs from the sum."""
    edges = rw.clock_edges(wave, sequence, tclk_ns, vdd)
    reads = [edges[k] for k, cycle in enumerate(sequence) if cycle.kind == "read" and k >= 2]
    wave.output = wave.q0
    return {f"macro_{key}": value for key, value in path_figures(wave, vdd, tclk_ns, reads).items()}


def cycle_energy_pj(wave, vdd: float, start: float, end: float) -> float:
    values = rw.window_values(wave.time, wave.supply_current, start, end)
    inside = (wave.time > start) & (wave.time < end)
    times = np.concatenate(([start], wave.time[inside], [end]))
    charge = float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)
    return -vdd * charge * 1e3


def macro_figures(wave, sequence: list[Cycle], vdd: float, tclk_ns: float) -> dict[str, float]:
    """Access time and read errors as rw judges them, and the supply energy of each cycle kind."""
    edges = rw.clock_edges(wave, sequence, tclk_ns, vdd)
    if len(edges) < len(sequence):
        raise ModelBenchError("the run ends before the last cycle's edge")
    results = rw.read_bits(wave, sequence, edges, vdd)
    figures = {"t_access_ns": rw.access_time(results),
               "macro_errors": float(sum(result.wrong for result in results))}

    energies: dict[str, list[float]] = {"read": [], "write": [], "idle": []}
    for k, cycle in enumerate(sequence):
        # the first cycle takes Q and the data lines from their power-up state
        if k < 2:
            continue
        end = edges[k + 1] if k + 1 < len(edges) else edges[k] + tclk_ns
        if end > wave.time[-1] + 1e-6:
            raise ModelBenchError(f"the run ends inside cycle {k}")
        energies[cycle.kind].append(cycle_energy_pj(wave, vdd, edges[k], end))
    for kind, values in energies.items():
        if not values:
            raise ModelBenchError(f"the sequence has no {kind} cycle to take energy from")
        figures[f"e_{kind}_pj"] = float(np.mean(values))
    return figures


def powerdown_figures(wave, vdd: float, tclk_ns: float) -> dict[str, float]:
    """Macro supply current in the settled power-down, and PD falling to VDDP at 95 %."""
    start, end = (edge * tclk_ns for edge in LEAK_WINDOW)
    if wave.time[-1] < end:
        raise ModelBenchError("the power-down run ends before its current window")
    current_ua = cycle_energy_pj(wave, 1.0, start, end) / (end - start) * 1e3

    release = first_after(wave.time, wave.power_down, vdd / 2, "fall",
                          PD_RELEASE_EDGE * tclk_ns, wave.time[-1])
    if float(np.max(rw.window_values(wave.time, wave.periphery_supply, end - tclk_ns, release))) > 0.5 * vdd:
        raise ModelBenchError("VDDP was not down before PD fell")
    ramped = first_after(wave.time, wave.periphery_supply, RAMP_LEVEL * vdd, "rise", release, wave.time[-1])
    return {"i_pd_ua": current_ua, "t_ramp_ns": ramped - release}


# model run

def parse_model_output(text: str) -> dict[str, float]:
    """The model run's figures, each on its own line as 'name = number'; every one is required once."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(model_\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ModelBenchError(f"the model printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise ModelBenchError(f"the model printed {name} = {value}, not a number") from None
        if not math.isfinite(number):
            raise ModelBenchError(f"the model printed {name} = {value}")
        figures[name] = number
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise ModelBenchError(f"the model did not print {', '.join(missing)}")
    if figures["model_errors"] != 0:
        raise ModelBenchError(f"the model read {figures['model_errors']:g} words wrong")
    return figures


def run_model(parameters: dict[str, float], folder: Path, model_folder: Path,
              name: str = "model") -> dict[str, float]:
    """Compile and run hs_model_run with these parameters; its files in folder start with name."""
    sources = [model_folder / source for source in MODEL_SOURCES] + [SEQUENCER_SOURCE]
    missing = [str(source) for source in sources if not source.exists()]
    if missing:
        raise ModelBenchError(f"model source missing: {', '.join(missing)}")
    program = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", "hs_model_run"]
    command += [f"-Phs_model_run.{parameter}={value:.6g}" for parameter, value in parameters.items()]
    command += [str(source) for source in sources]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelBenchError(f"iverilog failed: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelBenchError(f"the model run exited with {result.returncode}, see {log}")
    return parse_model_output(result.stdout)


def access_error_pct(model_ns: float, transistor_ns: float) -> float:
    if not transistor_ns > 0:
        raise ModelBenchError(f"the transistor access time is {transistor_ns}")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# bench

def environment(name: str) -> str:
    value = os.environ.get(name, "").strip()
    if not value:
        raise ModelBenchError(f"{name} is not set")
    return value


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=ROOT / "model", help="folder of the model sources")
    arguments = parser.parse_args(argv[1:])
    model_folder = arguments.model.resolve()

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))

        sequence = macro_cycles()
        (folder / "model_macro_stimulus.inc").write_text(macro_stimulus(sequence))
        cells_text = netlist.read_text()
        (folder / "model_path_loads.inc").write_text(wire_load_include(slice_wire_loads(cells_text)))

        # the two whole-macro runs first, since they take longest to set up
        runs, needed = {}, set()
        for name in ("macro", "pd", "path"):
            bench, raw = DECKS[name]
            deck, cells = assemble_deck(ROOT / bench, folder, header, netlist)
            needed |= cells
            runs[name] = Run(name, deck, folder / raw, folder / f"model_{name}.log")
        needed -= defined_subcircuits(cells_text)
        (folder / KIT_CELLS_FILE).write_text(kit_cells(KIT_LIBRARY.read_text(), needed))
        run_decks(list(runs.values()), folder)

        path_wave = waveforms(load_plot(runs["path"]), PATH_NODES)
        path = path_figures(path_wave, vdd, TCLK_NS, clock_rises(path_wave, vdd, PATH_READS, TCLK_NS))
        macro_wave = macro_waveforms(load_plot(runs["macro"]))
        macro = macro_figures(macro_wave, sequence, vdd, TCLK_NS)
        macro_stages = macro_stage_figures(macro_wave, sequence, vdd, TCLK_NS)
        power_down = powerdown_figures(waveforms(load_plot(runs["pd"]), {
            "clock": "clk", "supply_current": "i(vdd)", "power_down": "pd",
            "periphery_supply": "xdut.vddp"}), vdd, TCLK_NS)

        fitted = {"vdd_v": vdd, **path, "t_ramp_ns": power_down["t_ramp_ns"],
                  "e_read_pj": macro["e_read_pj"], "e_write_pj": macro["e_write_pj"],
                  "e_idle_pj": macro["e_idle_pj"], "i_pd_ua": power_down["i_pd_ua"]}
        model = run_model({"AS_SHIPPED": 0, **{name: fitted[key] for name, key in PARAMETERS}},
                          folder, model_folder)
        # the view as a chip team instantiates it, with no parameter passed
        shipped = run_model({}, folder, model_folder, "model_as_shipped")
    except (ModelBenchError, rw.MeasurementError, spice_raw.RawFormatError,
            spice_raw.MissingVectorError, OSError, ValueError) as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1

    if macro["macro_errors"]:
        print(f"model_fit.py: the macro read {macro['macro_errors']:g} bits wrong", file=sys.stderr)
        return 1

    stage_sum = sum(fitted[key] for key in ("t_clk_wl_ns", "t_wl_sae_ns", "t_resolve_ns")) + max(
        fitted["t_out_rise_ns"], fitted["t_out_fall_ns"])
    for name in ("model_access_ns", "model_wake_ns", "model_power_mw", "model_pd_current_ua"):
        print(f"{name} = {model[name]:.4f}")
    for _, key in PARAMETERS:
        print(f"{key} = {fitted[key]:.4f}")
    print(f"stage_sum_ns = {stage_sum:.4f}")
    for key, value in macro_stages.items():
        print(f"{key} = {value:.4f}")
    print(f"t_access_ns = {macro['t_access_ns']:.4f}")
    print(f"access_error_pct = {access_error_pct(model['model_access_ns'], macro['t_access_ns']):.2f}")
    print(f"shipped_access_ns = {shipped['model_access_ns']:.4f}")
    print(f"shipped_access_error_pct = {access_error_pct(shipped['model_access_ns'], macro['t_access_ns']):.2f}")
    for run in runs.values():
        print(f"* {run.name}: {run.points} time points, {run.wall_s:.0f} s, {run.memory_mb:.0f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
