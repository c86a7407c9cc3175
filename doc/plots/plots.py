#!/usr/bin/env python3
"""python3 doc/plots/plots.py run|draw [NAME ...]"""
import argparse
import io
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
from figures import RunError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RUNS = os.path.join("build", "plots")
PLOTS = os.path.join("doc", "plots")
CORES = 2

CORNERS = ["tt", "ss", "ff"]
SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]
TEMPERATURES = [0, 25, 50, 75, 100]
SAMPLES = 50
EXTRACTED = "view: bias_core, mirrors and decaps extracted from their layout, test path schematic"
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
MARKERS = {"tt": "o", "ss": "^", "ff": "v"}
SINK, SOURCE = "tab:blue", "tab:orange"


def sweep(values):
    return ",".join("%g" % value for value in values)


# one signoff sim a corner; cores are those the run may take
def jobs():
    table = []
    for corner in CORNERS:
        table.append(("supply_" + corner, 2, ["signoff/megmira.toml", "main", "--corner", corner,
                                              "--at", "vdd=" + sweep(SUPPLIES)]))
    for corner in CORNERS:
        table.append(("temperature_" + corner, 2, ["signoff/megmira.toml", "main", "--corner", corner,
                                                   "--at", "temp=" + sweep(TEMPERATURES)]))
    table.append(("mismatch_tt", 2, ["benches/datasheet.toml", "mismatch_spread", "--corner", "tt",
                                     "--samples", str(SAMPLES)]))
    for corner in CORNERS:
        table.append(("startup_" + corner, 1, ["benches/datasheet.toml", "startup_wave", "--corner", corner]))
    for corner in CORNERS:
        table.append(("ripple_" + corner, 1, ["benches/datasheet.toml", "ripple_wave", "--corner", corner]))
    return {name: (cores, arguments) for name, cores, arguments in table}


def command(name):
    cores, arguments = jobs()[name]
    return "signoff sim " + " ".join(arguments)


def simulate(names):
    table = jobs()
    os.makedirs(RUNS, exist_ok=True)
    waiting = list(names)
    running = {}
    failed = []
    while waiting or running:
        busy = sum(table[name][0] for name in running)
        if waiting and busy + table[waiting[0]][0] <= CORES:
            name = waiting.pop(0)
            cores, arguments = table[name]
            log = open(os.path.join(RUNS, name + ".log"), "w")
            full = ["signoff", "sim"] + arguments + ["-j", str(cores), "--out", os.path.join(RUNS, name)]
            print("start  %s: %s" % (name, " ".join(full)), flush=True)
            running[name] = (subprocess.Popen(full, stdout=log, stderr=subprocess.STDOUT), log, time.time())
            continue
        time.sleep(2)
        for name, (process, log, started) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            # signoff sim exits 1 when a sign-off row is missed, which the plots leave to their reader
            if process.returncode in (0, 1):
                print("done   %s after %.0f s" % (name, time.time() - started), flush=True)
            else:
                failed.append(name)
                print("FAILED %s, exit %d" % (name, process.returncode), flush=True)
    if failed:
        raise RunError("runs failed: %s; see %s/NAME.log" % (", ".join(failed), RUNS))


def caption(figure, lines):
    lines = lines[:-1] + [lines[-1] + "; plotted by doc/plots/plots.py"]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, family="monospace", va="bottom")


def save(figure, name, dpi=100):
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=dpi)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    path = os.path.join(PLOTS, name + ".png")
    image.save(path, optimize=True)
    print("drew   %s (%.0f kB)" % (path, os.path.getsize(path) / 1024))


def folder(name):
    path = os.path.join(RUNS, name)
    if not os.path.isdir(path):
        raise RunError("%s: no run folder; run 'python3 doc/plots/plots.py run %s' first" % (path, name))
    return path


def draw_sweep(plt, name, key, values, label, unit):
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2))
    notes = []
    for corner in CORNERS:
        run = folder("%s_%s" % (name, corner))
        # signoff names each point of a sweep by the value as a decimal number
        table = [figures.currents(figures.run_log(run, "main", "%s_%s_%s" % (corner, key, float(value))))
                 for value in values]
        for output in range(8):
            series = [row[output] for row in table]
            group = "sinks" if output < 4 else "sources"
            label_once = "%s, %s" % (corner, group) if output in (0, 4) else None
            style = "-" if output < 4 else "--"
            axes[0].plot(values, series, style, marker=MARKERS[corner], markersize=4,
                         fillstyle="full" if output < 4 else "none", color=COLOURS[corner], label=label_once)
            axes[1].plot(values, [(current - series[0]) / series[0] * 100 for current in series], style,
                         marker=MARKERS[corner], markersize=4, fillstyle="full" if output < 4 else "none",
                         color=COLOURS[corner], label=label_once)
        columns = [[row[output] for row in table] for output in range(8)]
        if key == "vdd":
            change = [figures.change_pct(values, column) for column in columns]
            notes.append("%s: change %+.2f %% (sinks), %+.2f %% (sources), the largest of each group"
                         % (corner, figures.worst(change[:4]), figures.worst(change[4:])))
        else:
            slopes = [figures.slope(values, column) * 1e3 for column in columns]
            notes.append("%s: slope %+.1f nA/C (sinks), %+.1f nA/C (sources), the steepest of each group"
                         % (corner, figures.worst(slopes[:4]), figures.worst(slopes[4:])))
    axes[0].set_ylabel("output current (uA)")
    axes[1].set_ylabel("change from %g %s (%%)" % (values[0], unit))
    for axis in axes:
        axis.set_xlabel("%s (%s)" % (label, unit))
        axis.set_xticks(values)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    return figure, axes, notes


def draw_supply(plt):
    figure, axes, notes = draw_sweep(plt, "supply", "vdd", SUPPLIES, "VDD", "V")
    axes[1].axhline(1.5, color="grey", linestyle=":", linewidth=1)
    axes[1].text(1.63, 1.42, "specification: at most 1.5 %", fontsize=7, color="grey", va="top")
    axes[1].set_ylim(-0.1, 1.6)
    figure.suptitle("Output current against VDD, each corner's process and temperature", fontsize=10)
    caption(figure, notes + ["runs: " + command("supply_%s" % corner) for corner in CORNERS] + [EXTRACTED])
    figure.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.37, wspace=0.25)
    save(figure, "supply")


def draw_temperature(plt):
    figure, axes, notes = draw_sweep(plt, "temperature", "temp", TEMPERATURES, "temperature", "C")
    figure.suptitle("Output current against temperature, each corner's process and supply", fontsize=10)
    axes[0].text(0.98, 0.04, "the three corners nearly coincide", transform=axes[0].transAxes, fontsize=7,
                 ha="right", color="grey")
    caption(figure, notes + ["runs: " + command("temperature_%s" % corner) for corner in CORNERS] + [EXTRACTED])
    figure.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.37, wspace=0.25)
    save(figure, "temperature")


def draw_startup(plt):
    figure, axes = plt.subplots(2, len(CORNERS), figsize=(10, 5.2), sharex=True,
                                gridspec_kw={"height_ratios": [1, 2]}, squeeze=False)
    lines = []
    for column, corner in enumerate(CORNERS):
        run = folder("startup_" + corner)
        where = os.path.join(run, "spec", "startup_wave", corner)
        log = figures.run_log(run, "startup_wave", corner)
        settle = figures.printed(log, "settle_us", 1)[0]
        enable = figures.printed(log, "enable_settle_us", 1)[0]
        names = ["time", "vdd_pin", "en_pin"] + ["is%d" % i for i in range(4)] + ["ir%d" % i for i in range(4)]
        wave = dict(zip(names, figures.waveform(os.path.join(where, "startup_wave.txt"), names)))
        microseconds = [t * 1e6 for t in wave["time"]]
        axes[0][column].plot(microseconds, wave["vdd_pin"], color="black", linewidth=1, label="VDD")
        axes[0][column].plot(microseconds, wave["en_pin"], color="tab:purple", linewidth=1, linestyle="--", label="EN")
        for index in range(4):
            axes[1][column].plot(microseconds, wave["is%d" % index], color=SINK, linewidth=0.8,
                                 label="sinks" if index == 0 else None)
            axes[1][column].plot(microseconds, wave["ir%d" % index], color=SOURCE, linewidth=0.8,
                                 label="sources" if index == 0 else None)
        axes[0][column].set_title("%s: settles in %.2f us (ramp), %.2f us (EN)" % (corner, settle, enable),
                                  fontsize=8)
        axes[1][column].set_xlabel("time (us)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
        lines.append("run: " + command("startup_" + corner))
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("output current (uA)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Start-up: 10 us supply ramp, then EN low for 5 us at a steady supply", fontsize=10)
    caption(figure, ["settling to within 1 % of the final value, as the startup bench counts it "
                     "(from VDD passing 1.62 V, and from EN rising)"] + lines + [EXTRACTED])
    figure.subplots_adjust(left=0.07, right=0.98, top=0.9, bottom=0.24, hspace=0.1, wspace=0.2)
    save(figure, "startup")


def draw_ripple(plt):
    figure, axes = plt.subplots(3, len(CORNERS), figsize=(10, 7.6), sharex=True,
                                gridspec_kw={"height_ratios": [1, 1.2, 2]}, squeeze=False)
    lines = []
    edge_lines = []
    for column, corner in enumerate(CORNERS):
        run = folder("ripple_" + corner)
        where = os.path.join(run, "spec", "ripple_wave", corner)
        log = figures.run_log(run, "ripple_wave", corner)
        deviation = figures.printed(log, "deviation_pct", 8)
        outputs = ["is%d" % i for i in range(4)] + ["ir%d" % i for i in range(4)]
        names = ["time", "vsup_source", "vdd_pin"] + outputs
        wave = dict(zip(names, figures.waveform(os.path.join(where, "ripple_wave.txt"), names)))
        keep = [i for i, t in enumerate(wave["time"]) if 11.99e-6 <= t <= 12.042e-6]
        if len(keep) < 100:
            raise RunError("%s: too few points around the wave" % where)
        nanoseconds = [(wave["time"][i] - 12e-6) * 1e9 for i in keep]
        axes[0][column].plot(nanoseconds, [wave["vdd_pin"][i] for i in keep], color="black", linewidth=0.8)
        for output, colour, label in ("is0", SINK, "snk0"), ("ir0", SOURCE, "src0"):
            for axis in axes[1][column], axes[2][column]:
                axis.plot(nanoseconds, [wave[output][i] for i in keep], color=colour, linewidth=0.8, label=label)

        # zoom to 3 % either side of the levels before the wave
        levels = [wave["is0"][keep[0]], wave["ir0"][keep[0]]]
        for level, colour in zip(levels, [SINK, SOURCE]):
            for bound in (0.98, 1.02):
                axes[2][column].axhline(level * bound, color=colour, linestyle="--", linewidth=0.6)
        axes[2][column].set_ylim(min(levels) * 0.97, max(levels) * 1.03)
        for edge in range(9):
            axes[2][column].axvline(edge * 5 + 2.05, color="grey", linewidth=0.4, linestyle=":")
        axes[0][column].set_title("%s: worst of eight outputs %.2f %%" % (corner, figures.worst(deviation)),
                                  fontsize=8)
        axes[2][column].set_xlabel("time from the first edge (ns)")
        for axis in axes[:, column]:
            axis.grid(alpha=0.3)
        edges = figures.edge_samples(log)
        spans = []
        for name, group in (("sinks", edges[:4]), ("sources", edges[4:])):
            rising = [value for quiet, samples in group for value in figures.edge_deviations(quiet, samples)[0]]
            falling = [value for quiet, samples in group for value in figures.edge_deviations(quiet, samples)[1]]
            spans.append("%s %+.2f to %+.2f %% after rising, %+.2f to %+.2f %% after falling edges"
                         % (name, min(rising), max(rising), min(falling), max(falling)))
        edge_lines.append("%s: %s" % (corner, "; ".join(spans)))
        lines.append("run: " + command("ripple_" + corner))
    axes[0][0].set_ylabel("VDD pin (V)")
    axes[1][0].set_ylabel("current (uA)")
    axes[2][0].set_ylabel("current, zoomed (uA)")
    axes[1][0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Ripple: 50 mV, 100 MHz square wave with 100 ps edges on VDD", fontsize=10)
    caption(figure, ["snk0 and src0 shown. Dotted: samples 2 ns after each edge, as the ripple bench takes them. "
                     "Dashed: 2 % either side of the level before the wave.",
                     "Titles: the ripple bench's measurement from the same run, the largest deviation of the eight "
                     "outputs over 16 edges.",
                     "Each group 2 ns after each full edge against its quiet value (the first edge, a half step "
                     "from the mean, left out):"]
            + edge_lines + lines + [EXTRACTED])
    figure.subplots_adjust(left=0.08, right=0.98, top=0.92, bottom=0.26, hspace=0.12, wspace=0.25)
    save(figure, "ripple")


def draw_mismatch(plt):
    run = folder("mismatch_tt")
    samples = [figures.currents(figures.run_log(run, "mismatch_spread", "tt_sample_%d" % sample))
               for sample in range(1, SAMPLES + 1)]
    deviations = [figures.group_deviations(sample) for sample in samples]
    figure, axis = plt.subplots(figsize=(8, 4.2))
    for output, name in enumerate(figures.OUTPUTS):
        column = [row[output] for row in deviations]
        offsets = [output + (sample / (SAMPLES - 1) - 0.5) * 0.5 for sample in range(SAMPLES)]
        axis.plot(offsets, column, "o", markersize=2.5, color=SINK if output < 4 else SOURCE)
    for limit in (-4, 4):
        axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axis.text(-0.4, 3.85, "specification: within 4 %", fontsize=7, color="grey", va="top")
    axis.set_xticks(range(8))
    axis.set_xticklabels(figures.OUTPUTS)
    axis.set_ylabel("deviation from the group's mean (%)")
    axis.set_ylim(-4.5, 4.5)
    axis.grid(alpha=0.3)
    sinks = [value for row in deviations for value in row[:4]]
    sources = [value for row in deviations for value in row[4:]]
    figure.suptitle("Mismatch: each output against the mean of its group, %d samples at tt" % SAMPLES,
                    fontsize=10)
    means = [figures.group_means(sample) for sample in samples]
    spread = []
    for group, name in ((0, "sinks"), (1, "sources")):
        column = [row[group] for row in means]
        spread.append("%s %.2f to %.2f uA, sigma %.2f uA" % (name, min(column), max(column), figures.sigma(column)))
    caption(figure, ["worst %+.2f %% (sinks), %+.2f %% (sources); sigma %.2f %% (sinks), %.2f %% (sources)"
                     % (figures.worst(sinks), figures.worst(sources), figures.sigma(sinks), figures.sigma(sources)),
                     "untrimmed group means over the samples: " + "; ".join(spread),
                     "run: " + command("mismatch_tt") + " (seeds 1 to %d, as the mismatch bench)" % SAMPLES,
                     EXTRACTED])
    figure.subplots_adjust(left=0.1, right=0.98, top=0.92, bottom=0.25)
    save(figure, "mismatch")


LAYERS = [
    ("nwell", 64, 20, "#e8d44d"),
    ("diff", 65, 20, "#2ca02c"),
    ("tap", 65, 44, "#17becf"),
    ("poly", 66, 20, "#d62728"),
    ("li1", 67, 20, "#9467bd"),
    ("met1", 68, 20, "#1f77b4"),
    ("met2", 69, 20, "#ff7f0e"),
    ("met3", 70, 20, "#8c564b"),
    ("met4", 71, 20, "#e377c2"),
    ("mim", 89, 44, "#7f7f7f"),
]


def draw_layout(plt, cell):
    import klayout.db as db
    from matplotlib.patches import Patch, PathPatch
    from matplotlib.path import Path

    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        raise RunError("%s: no layout; run 'make layout' first" % gds)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise RunError("%s: no cell %s" % (gds, cell))
    box = top.dbbox()
    width, height = box.width(), box.height()
    figure, axis = plt.subplots(figsize=(10, 10 * height / width * 0.9 + 1.6))
    handles = []
    for name, number, datatype, colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        vertices, codes = [], []
        for polygon in region.each():
            for contour in [polygon.each_point_hull()] + [polygon.each_point_hole(h) for h in range(polygon.holes())]:
                points = [(p.x * layout.dbu, p.y * layout.dbu) for p in contour]
                vertices += points + [points[0]]
                codes += [Path.MOVETO] + [Path.LINETO] * (len(points) - 1) + [Path.CLOSEPOLY]
        if not vertices:
            continue
        axis.add_patch(PathPatch(Path(vertices, codes), facecolor=colour, edgecolor="none", alpha=0.45))
        handles.append(Patch(facecolor=colour, alpha=0.45, label=name))
    if not handles:
        raise RunError("%s: no shapes on the drawn layers" % gds)
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.legend(handles=handles, fontsize=7, ncol=len(handles), loc="lower center",
                bbox_to_anchor=(0.5, 1.0), frameon=False)
    figure.suptitle("%s as drawn, %.1f um by %.1f um" % (cell, width, height), fontsize=10)
    caption(figure, ["drawn by layout/%s.tcl in Magic (make layout) into build/layout/%s.gds; "
                     "contacts, vias and implants not shown" % (cell, cell),
                     "view: layout, the cell that signoff/megmira.toml extracts for every whole-macro bench"])
    figure.subplots_adjust(left=0.07, right=0.98, top=0.86, bottom=0.2)
    save(figure, cell, dpi=130)


LAYOUTS = ["bias_core", "mirror_n", "mirror_p", "decap_n", "decap_p", "test_mux", "sense_res",
           "comparator_p", "comparator_n", "ref_check"]


def draw(names):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    drawers = {
        "supply": draw_supply,
        "temperature": draw_temperature,
        "startup": draw_startup,
        "ripple": draw_ripple,
        "mismatch": draw_mismatch,
    }
    for cell in LAYOUTS:
        drawers[cell] = lambda p, cell=cell: draw_layout(p, cell)
    unknown = [name for name in names if name not in drawers]
    if unknown:
        raise RunError("no plot named %s" % ", ".join(unknown))
    for name in names or drawers:
        drawers[name](plt)
        plt.close("all")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["run", "draw"])
    parser.add_argument("names", nargs="*")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    try:
        if arguments.step == "run":
            # the draw step needs matplotlib, so say so before half an hour of simulation
            try:
                import matplotlib  # noqa: F401
            except ImportError:
                raise RunError("matplotlib is missing: python3 -m pip install matplotlib")
            unknown = [name for name in arguments.names if name not in jobs()]
            if unknown:
                raise RunError("no run named %s" % ", ".join(unknown))
            simulate(arguments.names or list(jobs()))
        else:
            draw(arguments.names)
    except (RunError, OSError, ValueError) as problem:
        print("plots: %s" % problem, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
