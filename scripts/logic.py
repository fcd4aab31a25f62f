"""Logic bench: the self-checking bench and the reset test of the macro's logic around the
real-number model, both in Icarus, on the model's typical parameters (model/typical.params).

Prints failures (tb/odiram_logic_tb.sv) and reset_unknowns (tb/odiram_reset_tb.sv). A
bench that does not compile, stops on a fatal error or prints no figure fails the run.
"""

import os
import subprocess
import sys
from pathlib import Path

from scripts.ngspice_run import value

ROOT = Path(__file__).resolve().parent.parent
# the model with the logic that it holds, which every bench around the model compiles
MODEL_AND_LOGIC = [ROOT / "model" / "odiram_model.sv", ROOT / "rtl" / "odiram_ctrl.sv", ROOT / "rtl" / "odiram_cal.sv"]
PARAMS = ROOT / "model" / "typical.params"
BENCHES = {"failures": ROOT / "tb" / "odiram_logic_tb.sv", "reset_unknowns": ROOT / "tb" / "odiram_reset_tb.sv"}


def run_bench(bench, sources, params, folder, plusargs=()):
    """Compile one bench with the sources in Icarus and run it on the model's parameters and
    any further plus arguments; its printout, also kept beside it as BENCH.log. vvp runs in
    the folder, so the folder and the parameters are taken as absolute paths."""
    folder, params = Path(folder).resolve(), Path(params).resolve()
    binary = folder / (Path(bench).stem + ".vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog {Path(bench).name}: {compiled.stderr.strip()[-300:]}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", *plusargs], capture_output=True, text=True,
                         cwd=folder)
    log = ran.stdout + ran.stderr
    binary.with_suffix(".log").write_text(log)
    if ran.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise RuntimeError(f"{Path(bench).name} stopped: {log.strip()[-300:]}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench"))
    folder.mkdir(parents=True, exist_ok=True)
    for name, bench in BENCHES.items():
        log = run_bench(bench, MODEL_AND_LOGIC, PARAMS, folder)
        print(f"{name} = {int(value(log, name))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
