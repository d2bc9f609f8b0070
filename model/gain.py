import math
import sys
from pathlib import Path

from model import bench, decks, fit

STEP_MV = 10
STEP_AT = 20e-9     # data start of tb_saadrv_model.sv


def model_gain_db(binary, parameter_file, folder):
    out = bench.run_model(binary, parameter_file, Path(folder) / "model_step.dat", f"+step_mv={STEP_MV}")
    time, gate = fit.read_columns(out, ["time", "v(gatep,gaten)"])
    before = fit.settled(time, gate, STEP_AT - 3e-9, STEP_AT - 1e-9)
    after = fit.settled(time, gate, time[-1] - 2e-9, time[-1])
    return 20 * math.log10((after - before) / (STEP_MV * 1e-3))


def main():
    run = bench.signoff_run("model.gain")
    if run is None:
        return 1
    header, netlist, folder = run

    try:
        parameters, parameter_file, binary = bench.fitted_model(header, netlist, folder)
        gain_db = model_gain_db(binary, parameter_file, folder)
    except (fit.FitError, decks.SimulationError) as error:
        print(f"model.gain: error: {error}", file=sys.stderr)
        return 1

    print(f"gain_db = {gain_db:.6g}")
    print(f"param_la_gain = {parameters['la_gain']:.6g}")
    print(f"la_fit_rms_db = {parameters['la_fit_rms_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
