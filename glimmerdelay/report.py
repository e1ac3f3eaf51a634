import math
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .devices import CHARGES, METHODS, TERMINAL_CURRENTS, criterion  # noqa: E402
from .dma import bound  # noqa: E402
from .files import write_whole, write_with  # noqa: E402

def method_names(config):
    linear = f"{config['curves']['linear'] * 1e3:g} mV"
    saturated = f"{config['curves']['saturated']:g} V"
    return {
        "max_gm_linear": f"max gm, {linear}",
        "constant_current_linear": f"constant current, {linear}",
        "constant_current_saturated": f"constant current, {saturated}",
        "model_linear": f"BSIM-CMG vth, {linear}",
    }


def save_figure(figure, path, command):
    """PNG written whole beside the target."""
    try:
        write_with(path, lambda temporary: figure.savefig(
            temporary, dpi=80, format="png", metadata={"Software": None, "Description": f"made by {command}"}),
            suffix=".part.png")
    finally:
        plt.close(figure)


def device_plots(curves, summary, stem):
    """Id-Vg and Id-Vd of every device type as two small PNG files beside the report."""
    command = summary["command"]
    config = summary["bench"]
    names = list(curves)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for name in names:
        found = curves[name]
        line, = axes[0].semilogy(found.gate, found.linear, label=name, linewidth=1)
        axes[0].semilogy(found.gate, found.saturated, color=line.get_color(), linestyle="--", linewidth=1)
        axes[1].plot(found.gate, found.saturated * 1e6, color=line.get_color(), linewidth=1)
    linear, saturated = config["curves"]["linear"], config["curves"]["saturated"]
    axes[0].set(xlabel="|Vgs| (V)", ylabel="|Id| (A)",
                title=f"Id-Vg at |Vds| {linear * 1e3:g} mV (dashed {saturated:g} V)")
    axes[1].set(xlabel="|Vgs| (V)", ylabel="|Id| (uA)", title=f"Id-Vg at |Vds| {saturated:g} V")
    axes[0].legend(fontsize=7, ncol=2)
    figure.tight_layout()
    gate_path = Path(f"{stem}_idvg.png")
    save_figure(figure, gate_path, command)

    columns = max(1, math.ceil(len(names) / 2))
    figure, axes = plt.subplots(2, columns, figsize=(3 * columns, 5), sharex=True, squeeze=False)
    for axis, name in zip(axes.T.flat, names):
        found = curves[name]
        for gate, row in zip(found.family, found.output):
            axis.plot(found.drain, row * 1e6, linewidth=1, label=f"{gate:.1f} V")
        axis.set_title(name, fontsize=9)
        axis.tick_params(labelsize=7)
    axes[0][0].legend(fontsize=6, title="|Vgs|", title_fontsize=6)
    for axis in axes[1]:
        axis.set_xlabel("|Vds| (V)", fontsize=8)
    for row in axes:
        row[0].set_ylabel("|Id| (uA)", fontsize=8)
    figure.tight_layout()
    drain_path = Path(f"{stem}_idvd.png")
    save_figure(figure, drain_path, command)
    return gate_path, drain_path


def error_table(errors):
    columns = ["current"] + (["current_below_floor"] if "current_below_floor" in next(iter(errors.values())) else [])
    titles = {"current": "Id", "current_below_floor": "Id below floor"}
    lines = ["| type | " + " | ".join([titles[c] for c in columns] + list(CHARGES)) + " |",
             "|---|" + "---:|" * (len(columns) + len(CHARGES))]
    for name, found in errors.items():
        lines.append(f"| {name} | " + " | ".join(f"{found[q]:.4f}" for q in columns + list(CHARGES)) + " |")
    return lines


def terminal_lines(summary):
    """Playback of the terminal currents, where the summary holds it: the table's error at and above the floor in
    percent, the largest absolute error below it in fA, and the point of each largest error."""
    playback = summary["playback"]
    if not all(current in errors for errors in playback.values() for current in TERMINAL_CURRENTS):
        return []
    config = summary["bench"]["playback"]
    lines = [
        "",
        f"Terminal currents, each the current into that terminal: the error in percent of the ngspice value at and "
        f"above {config['current_floor_fa']:g} fA (bound {config['current_percent']:g}%), and the largest "
        f"absolute error in fA below it (reported, not bound), since a terminal current passes through zero. The "
        f"currents are BSIM-CMG's own (ideff, igtot, iseff, isub); the last column gives how far the readings of "
        f"the zero-volt sources on the terminals lie from them, in percent (reported, not bound; see "
        f"doc/devices.md).",
        "",
        "| type | " + " | ".join(TERMINAL_CURRENTS) + " | "
        + " | ".join(f"{current} below floor (fA)" for current in TERMINAL_CURRENTS) + " | source readings |",
        "|---|" + "---:|" * (2 * len(TERMINAL_CURRENTS) + 1),
    ]
    for name, errors in playback.items():
        gap = f"{errors['meter_gap']:.4f}" if "meter_gap" in errors else "n/a"
        lines.append(f"| {name} | " + " | ".join(f"{errors[current]:.4f}" for current in TERMINAL_CURRENTS) + " | "
                     + " | ".join(f"{errors[f'{current}_below_floor_fa']:.4f}" for current in TERMINAL_CURRENTS)
                     + f" | {gap} |")
    lines += ["", "Point of the largest error at and above the floor, in real polarity:", "",
              "| type | current | Vgs (V) | Vds (V) | L (nm) | table (A) | ngspice (A) | error (%) |",
              "|---|---|---:|---:|---:|---:|---:|---:|"]
    for name, errors in playback.items():
        for current in TERMINAL_CURRENTS:
            point = errors.get("points", {}).get(current)
            if point:
                lines.append(f"| {name} | {current} | {point['vgs']:g} | {point['vds']:g} | {point['length_nm']:g} | "
                             f"{point['table']:.4e} | {point['ngspice']:.4e} | {errors[current]:.4f} |")
    return lines


def committed(summary):
    state = summary["commit"]
    text = "outside a git checkout" if state is None else f"at commit {state['commit']}"
    if state and state["changed"]:
        text += f" with changes to {', '.join(state['changed'])}"
    return text


def criterion_text(config, source):
    threshold = config["threshold"]
    return (f"The constant current is {criterion(config) * 1e9:.4g} nA a fin, which is {threshold['current_na']:g} "
            f"nA times W/L with the effective fin width 2 hfin + tfin ({threshold['fin_width_nm']:g} nm) of the "
            f"model cards over L = {config['length_nm']:g} nm (`{source}`).")


def write_devices(path, summary, curves):
    """Device report: thresholds, shift check, playback and nfin scaling, with the command and commit."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    gate_plot, drain_plot = (Path(f"{path.with_suffix('')}_{kind}.png") for kind in ("idvg", "idvd"))
    commit = committed(summary)
    config = summary["bench"]
    names = method_names(config)
    lines = [
        f"<!-- Generated by {summary['command']}; do not edit. -->",
        "# Device bench",
        "",
        f"Made by `{summary['command']}` {commit}, on {summary['workers']} workers in {summary['wall_seconds']} s.",
        f"Every device is a single fin at L = {config['length_nm']:g} nm, {config['process']} models at "
        f"{config['temp']:g} C, with the bulk tied to the source.",
        "",
        "## Thresholds",
        "",
        f"{criterion_text(config, summary['config'])} Magnitudes in volts.",
        "",
        "| type | model | " + " | ".join(names[m] for m in METHODS + ("model_linear",)) + " |",
        "|---|---|" + "---:|" * (len(METHODS) + 1),
    ]
    for name, values in summary["thresholds"].items():
        model = summary["types"][name]["model"]
        lines.append(f"| {name} | {model} | " + " | ".join(f"{values[m]:.4f}" for m in METHODS + ("model_linear",))
                     + " |")
    apart = [(values["model_linear"] - values["constant_current_linear"]) * 1e3
             for values in summary["thresholds"].values()]
    lines += [
        "",
        f"The model's vth lies {min(apart):.1f} to {max(apart):.1f} mV above the constant-current threshold at "
        f"{config['curves']['linear'] * 1e3:g} mV (bound the model's vth over "
        f"{config['threshold']['model_divisor']:g}, either way).",
    ]
    lines += [
        "",
        f"A {config['shift']['mv']:g} mV threshold shift from the variation scheme moves each extracted threshold "
        f"by the amounts below (bound {config['shift']['tolerance_mv']:g} mV about {config['shift']['mv']:g} mV).",
        "",
        "| type | " + " | ".join(names[m] for m in METHODS) + " |",
        "|---|" + "---:|" * len(METHODS),
    ]
    for name, values in summary["shift_mv"].items():
        lines.append(f"| {name} | " + " | ".join(f"{values[m]:.3f}" for m in METHODS) + " |")
    playback = config["playback"]
    lengths = ", ".join(f"{config['length_nm'] + sigma * summary['sigma_l_nm']:g}"
                        for sigma in playback["length_sigmas"])
    lines += [
        "",
        "## Table playback",
        "",
        f"Largest error of the table against fresh ngspice sweeps in Vgs and Vds, half a table step off its grid, "
        f"at L = {lengths} nm. Forward points have Vgs from {playback['gate'][0]:g} to {playback['gate'][1]:g} V "
        f"and reversed points, with the drain below the source, {playback['reverse_gate'][0]:g} to "
        f"{playback['reverse_gate'][1]:g} V, both with |Vds| up to {playback['drain']:g} V. Edge points are swept "
        f"over the midpoint gate Vgs - Vds / 2 across the table's {config['table']['gate'][0]:g} to "
        f"{config['table']['gate'][1]:g} V at |Vds| up to {playback['edge_drain']:g} V. The current error is "
        f"in percent of the ngspice value, at and above {playback['current_floor_fa']:g} fA (bound "
        f"{playback['current_percent']:g}%) and below it (reported, not bound). Charges are in percent of the "
        f"largest charge of the sweep (bound {playback['charge_percent']:g}%).",
        "",
    ]
    lines += error_table(summary["playback"])
    lines += terminal_lines(summary)
    lines += [
        "",
        "## Fin count",
        "",
        f"Largest departure from proportion to nfin over nfin {', '.join(str(n) for n in config['scaling']['nfin'])} "
        f"on a {config['scaling']['step']:g} V grid, in percent (bound {config['scaling']['percent']:g}%).",
        "",
    ]
    lines += error_table(summary["scaling"])
    lines += ["", "## Runs", "", "| step | ngspice runs | simulated | seconds |", "|---|---:|---:|---:|"]
    for step, count in summary["runs_needed"].items():
        lines.append(f"| {step} | {count} | {summary['runs_simulated'][step]} | {summary['step_seconds'][step]} |")
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in summary["misses"]] or ["None."]
    lines += ["", "## Curves", "", f"![Id-Vg]({gate_plot.name})", "", f"![Id-Vd]({drain_plot.name})", ""]
    text = "\n".join(lines)
    device_plots(curves, summary, path.with_suffix(""))
    write_whole(path, text)
    return path


# MATRIX ARRAY
def signed(value, digits=3):
    return "n/a" if value is None else f"{value:+.{digits}f}"


def plain(value, digits=5):
    return "n/a" if value is None else f"{value:.{digits}f}"


def write_dma(path, summary):
    """Matrix-array report: derived against printed estimators, estimator errors, switches, resistors and hand
    values, with the command and commit."""
    config = summary["bench"]
    runs = summary["runs"]
    measure, switch = config["measure"], config["switch"]
    lines = [
        f"<!-- Generated by {summary['command']}; do not edit. -->",
        "# Device matrix array",
        "",
        f"Made by `{summary['command']}` {committed(summary)}, on {summary['workers']} workers in "
        f"{summary['wall_seconds']} s. DUTs have {config['dut_nfin']} fin{'s' if config['dut_nfin'] > 1 else ''} "
        f"at L = {config['length_nm']:g} nm with the "
        f"variation scheme's draws, {config['process']} models at {config['temp']:g} C. G_on and G_off are the "
        f"small-signal conductances at {measure['frequency_hz']:g} Hz with both terminals at 0 V, taken as "
        "(G_left + 2 G_right) / 3 from the two terminal currents to cancel shunts to ground along the chains. An "
        "array is written rows x columns, n chains of m DUTs in series.",
        "",
        "## Derived against printed estimators",
        "",
        "The estimators used here are g0 = m (n G_on - G_off) / (n (n - 1)) and sigma^2 = m^2 g0 (G_on - G_off) / "
        "((m - 1) (n - 1)). The printed equation (1) lacks the factor m on G_off. Its error on a uniform array, "
        "g0 (n - 1/m) / (n - 1), is below in percent, beside its mean error on the ngspice estimator runs.",
        "",
        "| array | printed (1) on a uniform array | printed (1) on the estimator runs |",
        "|---|---:|---:|",
    ]
    for name, value in summary["printed_uniform_percent"].items():
        found = [run["error_percent"]["printed_g0"] for run in runs
                 if run["group"] == "estimators" and run["array"] == name and run["estimate"]]
        mean = sum(found) / len(found) if found else None
        lines.append(f"| {name} | {value:+.3f} | {signed(mean)} |")
    lines += [
        "",
        "## Estimators against the known population",
        "",
        f"Ideal switches ({measure['ideal_ohm'][0]:g} and {measure['ideal_ohm'][1]:g} Ohm), "
        f"{config['estimators']['dut']} DUTs. The known population is the DUTs' operating-point gds, with its "
        "mean, its sample standard deviation and its residual deviation after row and column means, which is what "
        "the variance estimator sees. Errors are in percent, with the bound from `dma-bounds`, the largest "
        "tabulated up to the smallest relative deviation at or above the population's own. The DC check is the "
        f"central difference of the left terminal current with {measure['dc_mv']:g} mV across the array either "
        f"way, against AC at that terminal. G_on and G_off are in ppm, bound by {measure['dc_ppm']:g} ppm and by "
        f"the run's g0 bound, and G_on - G_off in percent, bound by {measure['dc_difference_percent']:g}%.",
        "",
        "| array | Vg (V) | sigma/g0 | g0 error | bound | sigma error | bound | against residual | bound | "
        "G_on - G_off (ppm of G_on) | DC G_on | DC G_off | DC G_on - G_off |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for run in runs:
        if run["group"] != "estimators":
            continue
        limits = [bound_text(config, run, name) for name in ("g0", "sigma", "interaction")]
        errors = run.get("error_percent", {})
        lines.append(f"| {run['array']} | {run['gate']:.2f} | {run['population_relative']:.4f} | "
                     f"{signed(errors.get('g0'), 4)} | {limits[0]} | {signed(errors.get('sigma'))} | {limits[1]} | "
                     f"{signed(errors.get('interaction'))} | {limits[2]} | "
                     f"{1e6 * (run['g_on'] - run['g_off']) / run['g_on']:.1f} | {signed(run.get('dc_on_ppm'), 1)} | "
                     f"{signed(run.get('dc_off_ppm'), 1)} | {signed(run.get('dc_difference_percent'), 4)} |")
    lines += [
        "",
        "## Real against ideal switches",
        "",
        f"Real switches have {switch['nfin']} fins, with the gate at {switch['on']:g} V when on and "
        f"{switch['off']:g} V when off in the nfet sense (negated for a pfet). Each row is the change of a run "
        "with real switches from the same array with ideal ones, in percent. The ratios compare the switch's own "
        f"gds with the population's mean gds (bound {switch['ratio']:g} for the first kind) and, after the "
        "slash, with the strongest DUT when on and the weakest when off. The shunt is the difference of the left "
        "and right terminal conductances in the matrix state, in percent of G_on - G_off. The centre node is the "
        "voltage of a node near the middle of the array at the operating point.",
        "",
        "| switch | Vg (V) | G_on | G_off | g0 | sigma | DUT mean gds | ratio on | ratio off | shunt | "
        "centre on (mV) | centre off (mV) |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for row in summary["switches"]:
        lines.append(f"| {row['switch']} | {row['gate']:.2f} | {row['g_on_percent']:+.3f} | "
                     f"{row['g_off_percent']:+.4f} | {signed(row['g0_percent'])} | {signed(row['sigma_percent'])} | "
                     f"{row['population_mean_percent']:+.3f} | {row['ratio_on']:.4g} / {row['ratio_on_strongest']:.4g} "
                     f"| {row['ratio_off']:.4g} / {row['ratio_off_weakest']:.4g} | "
                     f"{signed(row.get('shunt_on_percent'), 1)} | {row['centre_on_mv']:+.4f} | "
                     f"{row['centre_off_mv']:+.4f} |")
    lines += [
        "",
        "## Series resistors",
        "",
        f"Drain-side resistors, uniform with a standard deviation of the given share of the mean, on the "
        f"{config['resistors']['array']} array with ideal switches. The estimated sigma/g0 is compared with the "
        "DUTs' own and with that of the DUT and resistor branches, and its change from the same array without "
        "resistors is in percent.",
        "",
        "| mean (Ohm) | spread | Vg (V) | DUT sigma/g0 | branch sigma/g0 | estimated sigma/g0 | change | error "
        "against branches |",
        "|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for row in summary["resistors"]:
        run = next(item for item in runs if item["label"] == row["label"])
        error = run.get("branch_error_percent", {}).get("sigma")
        lines.append(f"| {row['mean_ohm']:g} | {row['spread_percent']:g}% | {row['gate']:.2f} | "
                     f"{row['population_relative']:.5f} | {row['branch_relative']:.5f} | "
                     f"{plain(row.get('relative'))} | {signed(row.get('relative_percent'))} | "
                     f"{signed(error)} |")
    hand = config["hand"]
    lines += [
        "",
        "## Hand values",
        "",
        f"{hand['array']} array of {hand['dut']} DUTs without variation at {hand['gate']:g} V, ideal switches. With "
        f"{hand['mean_ohm']:g} Ohm resistors and no spread, G_on and G_off are set against n / (m (1/g + R)) "
        "with g the DUTs' gds. With a spread, they are set against the network of their branches. Differences "
        f"in ppm (bound {hand['ppm']:g}).",
        "",
        "| resistors | G_on (S) | G_off (S) | G_on against hand | G_off against hand | G_on against network "
        "| G_off against network |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    for run in runs:
        if run["group"] != "hand":
            continue
        lines.append(f"| {run['mean_ohm']:g} Ohm, {run['spread_percent']:g}% | {run['g_on']:.6e} | "
                     f"{run['g_off']:.6e} | {signed(run.get('hand_on_ppm'), 2)} | {signed(run.get('hand_off_ppm'), 2)} "
                     f"| {run['network_on_ppm']:+.2f} | {run['network_off_ppm']:+.2f} |")
    run_settings = config["bounds_run"]
    lines += [
        "",
        "## Bounds",
        "",
        f"From `dma-bounds`: {run_settings['draws']} draws of normal branch conductances on the exact network, "
        f"seed {run_settings['seed']}, absolute relative error in percent at the {run_settings['quantile']:g}th "
        "percentile (the bound) and the 95th.",
        "",
        "| array | sigma/g0 | g0 | g0 95th | sigma | sigma 95th | against residual | against residual 95th |",
        "|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for name, table in config["bounds"].items():
        for index, relative in enumerate(table["relative"]):
            lines.append(f"| {name} | {relative:g} | " + " | ".join(
                f"{table[key][index]:g}" for key in ("g0_percent", "g0_p95_percent", "sigma_percent",
                                                       "sigma_p95_percent", "interaction_percent",
                                                       "interaction_p95_percent")) + " |")
    lines += ["", "## Runs", "", "| step | ngspice runs | simulated | seconds |", "|---|---:|---:|---:|"]
    for step, count in summary["runs_needed"].items():
        lines.append(f"| {step} | {count} | {summary['runs_simulated'][step]} | {summary['step_seconds'][step]} |")
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in summary["misses"]] or ["None."]
    write_whole(path, "\n".join(lines) + "\n")
    return Path(path)


def bound_text(config, run, name):
    limit = bound(config["bounds"], run["array"], run["population_relative"], name)
    return "none" if limit is None else f"{limit:g}"


# MATRIX-ARRAY STUDY
def resistor_text(mean, spread):
    return "none" if not mean else f"{mean:g} Ohm {spread:g}%"


def study_index(summary):
    """Run figures keyed by DUT type, gate, switch and resistor case."""
    return {(run["dut"], run["gate"], run["switch"], run["mean_ohm"], run["spread_percent"]): run
            for run in summary["runs"]}


def relative(run):
    return None if run is None or run["estimate"] is None else run["estimate"]["relative"]


def flavours_of(summary):
    """DUT types of the study under their flavours, in the order of the settings."""
    found = {}
    for name in summary["study"]["duts"]:
        found.setdefault(summary["types"][name]["flavour"], []).append(name)
    return found


def plot_paths(summary, stem):
    return {flavour: Path(f"{stem}_{flavour}.png") for flavour in flavours_of(summary)}


def study_plots(summary, paths):
    """One small PNG a flavour, a row a DUT type: sigma/g0 against Vg on the left, and on the right the change of
    the estimate by each resistor case beside the change by real switches."""
    study = summary["study"]
    found = study_index(summary)
    gates = study["gate"]
    cases = [(mean, spread) for mean in study["mean_ohm"] for spread in study["spread_percent"]]
    most = summary["bench"]["estimators"]["relative_most"]
    flavours = flavours_of(summary)

    def series(name, switch, mean=0.0, spread=0.0):
        return [nan_for_none(relative(found.get((name, gate, switch, mean, spread)))) for gate in gates]

    def change(values, reference):
        return [100 * (value / base - 1) for value, base in zip(values, reference)]

    for flavour, names in flavours.items():
        figure, axes = plt.subplots(len(names), 2, figsize=(8, 3 * len(names)), sharex=True, squeeze=False)
        for (left, right), name in zip(axes, names):
            plain = series(name, None)
            left.semilogy(gates, plain, color="black", linewidth=1.5, label="estimate, no resistors")
            left.semilogy(gates, series(name, None, *cases[-1]), color="tab:orange", linewidth=1,
                          label=f"estimate, {resistor_text(*cases[-1])}")
            for kind in study["switches"]:
                left.semilogy(gates, series(name, kind), color="tab:blue", linewidth=1, linestyle="--",
                              label=f"estimate, {kind} switches")
            known = [found[(name, gate, None, 0.0, 0.0)]["population_relative"] for gate in gates]
            left.semilogy(gates, known, linestyle="none", marker="o", markersize=4, markerfacecolor="none",
                          color="red", label="known population")
            left.axhline(most, color="grey", linewidth=0.8, linestyle=":")
            left.set_title(f"{name}: sigma/g0, ideal switches unless named", fontsize=9)
            left.set_ylabel("sigma/g0", fontsize=8)

            for index, case in enumerate(cases):
                right.plot(gates, change(series(name, None, *case), plain), linewidth=1,
                           color=plt.cm.viridis(index / max(1, len(cases) - 1)),
                           linestyle="--" if case[0] == study["mean_ohm"][0] else "-", label=resistor_text(*case))
            for kind in study["switches"]:
                right.plot(gates, change(series(name, kind), plain), color="black", linewidth=1.5, linestyle=":",
                           label=f"{kind} switches, no resistors")
            right.axhline(0, color="grey", linewidth=0.8)
            right.set_title(f"{name}: change of the estimate (%)", fontsize=9)
            for axis in (left, right):
                axis.tick_params(labelsize=7)
                axis.grid(True, which="both", linewidth=0.3)
        for axis in axes[-1]:
            axis.set_xlabel("Vg (V)", fontsize=8)
        axes[0][0].legend(fontsize=6)
        axes[0][1].legend(fontsize=6, title="resistors with ideal switches", title_fontsize=6)
        figure.tight_layout()
        save_figure(figure, paths[flavour], summary["report_command"])


def nan_for_none(value):
    return math.nan if value is None else value


def lowest(values):
    """Index of the least value, the first where two are equal."""
    return min(range(len(values)), key=lambda index: values[index])


def trend_lines(summary):
    """Sentences of the trend of each DUT type, made from the figures."""
    study = summary["study"]
    found = study_index(summary)
    gates = study["gate"]
    largest = (study["mean_ohm"][-1], study["spread_percent"][-1])
    lines = []
    for name in study["duts"]:
        plain = [relative(found.get((name, gate, None, 0.0, 0.0))) for gate in gates]
        loaded = [relative(found.get((name, gate, None) + largest)) for gate in gates]
        if None in plain or None in loaded:
            lines.append(f"- {name}: some runs gave no estimate, so no trend is stated.")
            continue
        rises = [f"{gates[index - 1]:.2f} to {gates[index]:.2f} V" for index in range(1, len(gates))
                 if plain[index] > plain[index - 1]]
        shape = "falls at every step" if not rises else f"rises from {', '.join(rises)}"
        least = lowest(loaded)
        tail = ("is lowest at the top of the sweep" if least == len(gates) - 1 else
                f"is lowest at {gates[least]:.2f} V ({loaded[least]:.4f}) and rises to {loaded[-1]:.4f} at "
                f"{gates[-1]:.2f} V")
        first = loaded[0] / plain[0] - 1
        last = loaded[-1] / plain[-1] - 1
        lines.append(f"- {name}: without resistors the estimate {shape}, from {plain[0]:.4f} at {gates[0]:.2f} V "
                     f"to {plain[-1]:.4f} at {gates[-1]:.2f} V. With {resistor_text(*largest)} the estimate "
                     f"{tail}. These resistors change the estimate by {100 * first:+.2f}% at {gates[0]:.2f} V and "
                     f"by {100 * last:+.2f}% at {gates[-1]:.2f} V, where g0 R is "
                     f"{found[(name, gates[-1], None) + largest]['g0_r']:.4f}.")
    return lines


def comparison_lines(summary):
    """Where the study agrees with the paper's finding and where it does not, from the figures."""
    study = summary["study"]
    found = study_index(summary)
    top = study["gate"][-1]
    largest = (study["mean_ohm"][-1], study["spread_percent"][-1])
    raised, lowered, floors = [], [], []
    for name in study["duts"]:
        plain, loaded = found.get((name, top, None, 0.0, 0.0)), found.get((name, top, None) + largest)
        if relative(plain) is None or relative(loaded) is None:
            continue
        (raised if relative(loaded) > relative(plain) else lowered).append(name)
        floors.append((loaded["g0_r"] * largest[1] / 100, plain["population_relative"], name))
    rising = []
    for name in study["duts"]:
        values = [relative(found.get((name, gate, None) + largest)) for gate in study["gate"]]
        if None not in values and lowest(values) < len(values) - 1:
            rising.append(name)
    lines = [f"- At {top:.2f} V, {resistor_text(*largest)} raises the estimate of "
             f"{', '.join(raised) or 'no DUT type'} and lowers that of {', '.join(lowered) or 'no DUT type'}."]
    if rising:
        lines.append(f"- With these resistors the estimate rises towards the top of the sweep for {', '.join(rising)}, "
                     "as the paper finds.")
    else:
        lines.append("- With these resistors no DUT type's estimate rises towards the top of the sweep, so the paper's "
                     "rise at high Vg is not reproduced here.")
    spread_order, mean_order = [], []
    for name in study["duts"]:
        table = [[relative(found.get((name, top, None, mean, spread))) for spread in study["spread_percent"]]
                 for mean in study["mean_ohm"]]
        if any(None in row for row in table):
            continue
        if all(row[index] < row[index + 1] for row in table for index in range(len(row) - 1)):
            spread_order.append(name)
        if all(table[index][column] < table[index + 1][column] for index in range(len(table) - 1)
               for column in range(len(table[0]))):
            mean_order.append(name)
    orders = [f"with the {word} at every {other} for {', '.join(names) or 'no DUT type'}"
              for word, other, names, count in (("spread", "mean", spread_order, len(study["spread_percent"])),
                                                ("mean", "spread", mean_order, len(study["mean_ohm"])))
              if count > 1]
    if orders:
        lines.append(f"- At {top:.2f} V the estimate grows {', and '.join(orders)}. The paper finds a larger "
                     "relative deviation for a larger resistance or spread.")
    if floors:
        floor, relative_least, name = max(floors)
        lines.append(f"- The largest floor x p at {top:.2f} V is {floor:.4f} ({name}), against a DUT s of "
                     f"{relative_least:.4f} there. " + ("The floor is below s, so it does not set the trend of the "
                                                         "estimate." if floor < relative_least else
                                                         "The floor is at or above s there."))
    return lines


def write_study(path, summary):
    """Study report with one plot a flavour: trend, estimator error, switch error beside the resistor effect, the
    two checked points and the runs, with the command and commit."""
    path = Path(path)
    study, config = summary["study"], summary["bench"]
    found = study_index(summary)
    gates = study["gate"]
    cases = [(mean, spread) for mean in study["mean_ohm"] for spread in study["spread_percent"]]
    most = config["estimators"]["relative_most"]
    plots = plot_paths(summary, path.with_suffix(""))
    needed, simulated = sum(summary["runs_needed"].values()), sum(summary["runs_simulated"].values())
    cached = needed - simulated
    origin = (f"all {needed} ngspice runs were simulated by that command" if not cached else
              f"{simulated} of its {needed} ngspice runs were simulated by that command and {cached} were read "
              f"from the run cache, whose runs do not record the commit that made them")
    switch = config["switch"]
    lines = [
        f"<!-- Generated by {summary['report_command']}; do not edit. -->",
        "# Matrix-array study of relative deviation against gate voltage",
        "",
        f"The runs were made by `{summary['command']}` {committed(summary)}, on {summary['workers']} workers in "
        f"{summary['wall_seconds']} s, and {origin}. This report and its plots are written from that build's "
        f"summary by `{summary['report_command']}`.",
        "",
        f"The array is {study['array']} with DUTs of {config['dut_nfin']} fin at L = {config['length_nm']:g} nm, "
        f"{config['process']} models at {config['temp']:g} C. Every run of one array size has the same threshold "
        "and length draws, so the cases of one DUT type differ only in gate voltage, switches and resistors. "
        f"Ideal switches are {config['measure']['ideal_ohm'][0]:g} and {config['measure']['ideal_ohm'][1]:g} Ohm. "
        f"Real switches are {', '.join(study['switches'])} of {switch['nfin']} fins with the gate at "
        f"{switch['on']:g} V on and {switch['off']:g} V off in the nfet sense. The resistors are on the drain side "
        "of every DUT, uniform with the standard deviation given as a share of the mean. The estimate is "
        "sigma/g0 from the derived estimators, and the known population is the relative deviation of the DUTs' own "
        "operating-point gds in the same run.",
        "",
        "## Trend",
        "",
        *trend_lines(summary),
        "",
        "The Hiroshima DMA paper (sections 3 and 4) finds that without resistors the relative deviation does not "
        "rise at high Vg, that with them it does, and that a larger resistance or spread gives a larger relative "
        "deviation. To first order a branch of a DUT g0 (1 + d) and a resistor R0 (1 + e) has the relative "
        "deviation sqrt(s^2 + (x p)^2) / (1 + x), with x = g0 R0, s the DUTs' relative deviation and p the "
        "resistors'. The resistors lower the relative deviation by the factor 1 / (1 + x) where s is large, and "
        "they set a floor near x p, which grows with g0 and so with Vg, while s falls. The estimate with resistors "
        "can only rise with Vg once x p approaches s. The paper states no DUT conductance, so its own x cannot be "
        "compared with ours.",
        "",
        *comparison_lines(summary),
        "",
    ]
    for flavour, plot in plots.items():
        lines += [f"![Relative deviation of the {flavour} flavour against Vg]({plot.name})", ""]
    lines += [
        f"Lines are estimates, one a resistor case, and circles the known population of the runs without "
        f"resistors. The dotted line is s = {most:g}, above which the small-deviation assumption of the estimators "
        "is not held.",
        "",
        "## Estimates with ideal switches",
        "",
        f"The estimate without resistors and with each resistor case, and g0 R at {study['mean_ohm'][-1]:g} Ohm. "
        f"A row whose known s is above {most:g} is marked with an asterisk.",
        "",
    ]
    for name in study["duts"]:
        head = ["Vg (V)", "known s", "none"] + [resistor_text(mean, spread) for mean, spread in cases] + ["g0 R"]
        lines += [f"### {name}", "", "| " + " | ".join(head) + " |", "|---|" + "---:|" * (len(head) - 1)]
        for gate in gates:
            plain = found[(name, gate, None, 0.0, 0.0)]
            mark = " *" if plain["population_relative"] > most else ""
            cells = [f"{gate:.2f}{mark}", plain_value(plain["population_relative"]), plain_value(relative(plain))]
            cells += [plain_value(relative(found.get((name, gate, None, mean, spread)))) for mean, spread in cases]
            cells.append(f"{found[(name, gate, None, study['mean_ohm'][-1], cases[-1][1])]['g0_r']:.4f}")
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    lines += [
        "## Estimator error against the known population",
        "",
        "Errors in percent of the estimate against the known population, with ideal switches and no resistors: g0 "
        "against the mean, sigma against the sample deviation and against the residual deviation after row and "
        "column means. These errors are reported and not gated, because the estimator bounds of the matrix-array "
        f"bench are tabulated only up to s = {config['bounds_run']['relative'][-1]:g}.",
        "",
    ]
    head = ["Vg (V)"] + [f"{name} {figure}" for name in study["duts"] for figure in ("g0", "sigma", "residual")]
    lines += ["| " + " | ".join(head) + " |", "|---|" + "---:|" * (len(head) - 1)]
    for gate in gates:
        cells = [f"{gate:.2f}"]
        for name in study["duts"]:
            errors = found[(name, gate, None, 0.0, 0.0)].get("error_percent") or {}
            cells += [signed(errors.get(key), 2) for key in ("g0", "sigma", "interaction")]
        lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Switch error beside the resistor effect",
        "",
        "Changes of the estimated sigma/g0 in percent. The switch column is real against ideal switches without "
        "resistors. The resistor columns are each resistor case against no resistors with the same switches. The "
        "ratios are the switch's own gds against the DUTs' mean gds, on and off.",
        "",
    ]
    changes = {(entry["dut"], entry["gate"], entry.get("switch"), entry["mean_ohm"], entry["spread_percent"]): entry
               for entry in summary["resistors"]}
    swaps = {(entry["dut"], entry["gate"], entry["switch"]): entry for entry in summary["switches"]}
    shown_cases = [cases[0], cases[-1]]
    for kind in study["switches"]:
        head = ["DUT", "Vg (V)", f"{kind} switches"]
        head += [f"{resistor_text(*case)}, ideal" for case in shown_cases]
        head += [f"{resistor_text(*cases[-1])}, {kind}", "ratio on", "ratio off"]
        lines += [f"### {kind}", "", "| " + " | ".join(head) + " |", "|---|---|" + "---:|" * (len(head) - 2)]
        for name in study["duts"]:
            for gate in gates:
                swap = swaps.get((name, gate, kind), {})
                cells = [name, f"{gate:.2f}", signed(swap.get("relative_percent"), 2)]
                cells += [signed(changes.get((name, gate, None) + case, {}).get("relative_percent"), 2)
                          for case in shown_cases]
                cells.append(signed(changes.get((name, gate, kind) + cases[-1], {}).get("relative_percent"), 2))
                cells += [ratio_text(swap.get("ratio_on")), ratio_text(swap.get("ratio_off"))]
                lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    checked, hand = summary["table_check"], summary["hand"]
    lines += [
        "## Second simulation and hand value",
        "",
        f"The known population at a low gate voltage is new in this study. At {checked['label']} it is set against "
        f"the gds at Vds = 0 of the {checked['dut_model']} device table of the device bench, read at each DUT's own "
        f"threshold shift and length. The bound is {study['table_check']['percent']:g}%.",
        "",
        "| figure | printed gds | device table | difference (%) |",
        "|---|---:|---:|---:|",
        f"| mean gds (S) | {checked['run_mean']:.6e} | {checked['table_mean']:.6e} | {checked['mean_percent']:+.4f} |",
        f"| relative deviation | {checked['run_relative']:.6f} | {checked['table_relative']:.6f} | "
        f"{checked['relative_percent']:+.4f} |",
        f"| DUT furthest from the table | | | {checked['largest_percent']:+.4f} |",
        "",
        f"The resistor effect across Vg is new as well. At {hand['label']} the change of the estimate from "
        f"{hand['reference']} is set against the first-order change of the residual deviation of the branches "
        "that the estimator sees, sqrt(1 + (x^2 var(e) - 2 x cov(d, e)) / var(d)) / (1 + x) - 1, with d and e the "
        "residuals of the DUTs' printed gds and of the drawn resistors after row and column means. Here g0 R = "
        f"{hand['g0_r']:g} and the DUTs' s = {hand['dut_relative']:.5f}. The bound is twice the bench's residual "
        f"bound at that s, {plain_value(hand['bound_points'])} points, since the change is a ratio of two "
        "estimates.",
        "",
        "| hand (%) | measured (%) | difference (points) |",
        "|---:|---:|---:|",
        f"| {hand['hand_percent']:+.4f} | {hand['measured_percent']:+.4f} | {hand['difference_points']:+.4f} |",
        "",
        "Every run with ideal switches is also held to the matrix-array bench's DC check and its network check "
        "against the printed gds and resistors, and every run of the bench's first switch kind to its switch "
        f"ratios of {switch['ratio']:g}.",
        "",
        "## Misses",
        "",
    ]
    lines += [f"- {miss}" for miss in summary["misses"]] or ["No run of the study missed a gate."]
    lines += [
        "",
        "## Runs",
        "",
        "| step | runs needed | simulated | budget | seconds |",
        "|---|---:|---:|---:|---:|",
    ]
    for step, count in summary["runs_needed"].items():
        lines.append(f"| {step} | {count} | {summary['runs_simulated'][step]} | {study['budget'][step]} | "
                     f"{summary['step_seconds'][step]} |")

    # The text is made whole before any file is written, so a summary that cannot be reported changes nothing
    study_plots(summary, plots)
    write_whole(path, "\n".join(lines) + "\n")
    return [path] + list(plots.values())


def plain_value(value):
    return "n/a" if value is None else f"{value:.4f}"


def ratio_text(value):
    return "n/a" if value is None else f"{value:.4g}"


# DRIVER WAVEFORMS
def waveform_plot(waveforms, path, command):
    """Each corner's driver waveform beside a straight ramp, with time from the 10% point in 10-90% times."""
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, entry in waveforms.items():
        times, shares = zip(*entry["points"])
        start = float(np.interp(0.1, shares, times))
        axis.plot([time - start for time in times], shares, label=f"{name} ({entry['slew_ps']:g} ps)")
    axis.plot([-0.125, 1.125], [0.0, 1.0], "k--", label="straight ramp")
    axis.set_xlabel("time from the 10% point (10-90% times)")
    axis.set_ylabel("share of swing")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    save_figure(figure, path, command)
