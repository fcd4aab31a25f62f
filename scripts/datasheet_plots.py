"""The datasheet's plots, from the runs of 'make datasheet-plots'.

Reads the model bench's run folders (one for each corner and temperature), runs the
calibration sweep of the real-number model on each corner's 27 C parameters, reads the
butterfly of the snm bench's run at the worst corner, and draws:
  read_waveform_ss.png   the transistor read of a stored 0 at ss (WL, BL, RD)
  read_temperature.png   read access against temperature, keepers held off and armed,
                         from the model (lines) and the transistors (markers)
  vleak_taps.png         VLEAK against temperature at each corner, with the taps
  calibration.png        the model's kept code and warning temperature against VLEAK at 27 C
  butterfly_fs.png       the read butterfly at fs
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from scripts import butterfly
from scripts.logic import MODEL_AND_LOGIC, run_bench
from scripts.ngspice_run import value

ROOT = Path(__file__).resolve().parent.parent
SWEEP_BENCH = ROOT / "tb" / "odiram_model_cal_sweep_tb.sv"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
FIGURES = ["model_access_ns", "transistor_access_ns", "keepers_model_access_ns", "keepers_transistor_access_ns",
           "vleak_v"]


def run_key(name):
    """(corner, temperature) of a run folder named CORNER_temp_T."""
    match = re.fullmatch(r"([a-z]+)_temp_(-?\d+(?:\.\d+)?)", name)
    if not match:
        raise ValueError(f"{name} is not a run folder named CORNER_temp_T")
    return match.group(1), float(match.group(2))


def model_runs(folder):
    """Each run's figures, by (corner, temperature)."""
    runs = {}
    for run in sorted(Path(folder).iterdir()):
        if not run.is_dir():
            continue
        text = (run / "command.log").read_text()
        runs[run_key(run.name)] = {name: value(text, name) for name in FIGURES} | {"folder": run}
    if not runs:
        raise ValueError(f"{folder} holds no model runs")
    return runs


def parse_sweep(text):
    """Rows of the calibration sweep: VLEAK at 27 C (V), code, cycles, cal_fail, warning
    temperature (nan where the warning never rose)."""
    rows = []
    for line in text.split("\n"):
        if not line.startswith("cal "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"a sweep line has {len(fields)} fields: {line}")
        mv, code, cycles, failed, warm = (int(field) for field in fields[1:])
        rows.append((mv / 1000, code, cycles, failed, np.nan if warm < 0 else float(warm)))
    if not rows:
        raise ValueError("the sweep printed no line")
    return np.array(rows)


def calibration_sweep(params, folder, from_mv=10, to_mv=800, step_mv=10):
    log = run_bench(SWEEP_BENCH, MODEL_AND_LOGIC, params, folder,
                    (f"+from_mv={from_mv}", f"+to_mv={to_mv}", f"+step_mv={step_mv}"))
    return parse_sweep(log)


def read_taps(params):
    for line in Path(params).read_text().split("\n"):
        fields = line.split()
        if fields and fields[0] == "tap_v":
            return [float(field) for field in fields[2:]]
    raise ValueError(f"{params} has no taps")


def plot_all(runs, snm_folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    size = dict(figsize=(6.4, 4.0), dpi=80)

    # read waveform at ss
    ss = runs.get(("ss", 0.0))
    if ss is None:
        raise ValueError("no model run at ss and 0 C for the read waveform")
    wave = np.loadtxt(ss["folder"] / "read_wave.txt")
    fig, ax = plt.subplots(**size)
    for column, label in ((1, "WL0"), (3, "BL0"), (5, "RD0")):
        ax.plot(wave[:, 0] * 1e9, wave[:, column], label=label)
    ax.set_xlim(2.5, 7.5)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title("read of a stored 0 at ss, 1.62 V, 0 C\n(transistors, drawn keeper extracted)", fontsize=10)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out / "read_waveform_ss.png")
    plt.close(fig)

    # read access against temperature
    fig, ax = plt.subplots(**size)
    for corner in CORNERS:
        points = sorted((temp, run) for (name, temp), run in runs.items() if name == corner)
        if not points:
            continue
        temps = [temp for temp, _ in points]
        colour = COLOURS[corner]
        ax.plot(temps, [run["model_access_ns"] for _, run in points], "-", color=colour, label=f"{corner} held off")
        ax.plot(temps, [run["keepers_model_access_ns"] for _, run in points], "--", color=colour, label=f"{corner} armed")
        ax.plot(temps, [run["transistor_access_ns"] for _, run in points], "o", color=colour, ms=4)
        ax.plot(temps, [run["keepers_transistor_access_ns"] for _, run in points], "x", color=colour, ms=5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("WL to RD (ns)")
    ax.set_title("read access: model (lines), transistors (o held off, x armed)")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "read_temperature.png")
    plt.close(fig)

    # VLEAK against temperature, with the taps at tt
    fig, ax = plt.subplots(**size)
    for corner in CORNERS:
        points = sorted((temp, run["vleak_v"]) for (name, temp), run in runs.items() if name == corner)
        if points:
            ax.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner, ms=4)
    tt = next((run for (name, temp), run in runs.items() if name == "tt" and temp == 27.0), None)
    if tt is None:
        raise ValueError("no model run at tt and 27 C for the taps")
    for code, level in enumerate(read_taps(tt["folder"] / "model.params")):
        ax.axhline(level, color="grey", lw=0.8, ls=":")
        ax.text(86, level, f"tap {code}", fontsize=7, va="center")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VLEAK (V)")
    ax.set_title("replica voltage (transistors, replica extracted) and taps at tt")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "vleak_taps.png")
    plt.close(fig)

    plot_calibration(runs, out)

    # butterfly at fs
    q_in, qb_out = butterfly.load_curve(Path(snm_folder) / butterfly.QB_OF_Q)
    qb_in, q_out = butterfly.load_curve(Path(snm_folder) / butterfly.Q_OF_QB)
    fig, ax = plt.subplots(figsize=(4.4, 4.0), dpi=80)
    ax.plot(q_in, qb_out, label="QB against Q")
    ax.plot(q_out, qb_in, label="Q against QB")
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title("butterfly, read port on, fs (schematic)")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "butterfly_fs.png")
    plt.close(fig)


def plot_calibration(runs, out):
    """The calibration sweep on each corner's 27 C parameters, drawn into calibration.png;
    each sweep's rows are kept beside its run as cal_sweep.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=80)
    drawn = 0
    for corner in CORNERS:
        run = runs.get((corner, 27.0))
        if run is None:
            continue
        drawn += 1
        sweep = calibration_sweep(run["folder"] / "model.params", run["folder"])
        np.savetxt(run["folder"] / "cal_sweep.csv", sweep, delimiter=",", header="vleak27_v,code,cycles,cal_fail,warn_temp_c")
        top.step(sweep[:, 0], sweep[:, 1], where="mid", color=COLOURS[corner], label=corner)
        bottom.plot(sweep[:, 0], sweep[:, 4], ".", color=COLOURS[corner], ms=3)
        quiet = np.isnan(sweep[:, 4])
        bottom.plot(sweep[quiet, 0], np.full(quiet.sum(), 88.0), "x", color=COLOURS[corner], ms=3)
    if not drawn:
        plt.close(fig)
        raise ValueError("no model run at 27 C for the calibration sweep")
    top.set_ylabel("kept code")
    top.legend(fontsize=7)
    top.set_title("calibration on the model: search at 27 C, then heated")
    bottom.axhline(85.0, color="grey", lw=0.8, ls=":")
    bottom.text(0.35, 88.0, "x: no warning by 85 C", fontsize=7, va="center")
    bottom.set_ylim(top=92.0)
    bottom.set_ylabel("warning at (C)")
    bottom.set_xlabel("VLEAK at 27 C (V)")
    fig.tight_layout()
    fig.savefig(Path(out) / "calibration.png")
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("model_runs")
    parser.add_argument("snm_run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_all(model_runs(args.model_runs), args.snm_run, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
