import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from eye import measure as eye_measure
from eye.prbs import sent_bits
from model import decks, fit

ROOT = decks.ROOT
BIT_RATE = 2.56e9
LA_RISE_AT, LA_FALL_AT = 4e-9, 8e-9          # edges of benches/model/la_step.sp
OUTPUT_RISE_AT, OUTPUT_FALL_AT = 2e-9, 6e-9  # edges of benches/model/output_step.sp
PARAMETERS = ("la_gain", "la_swing_v", "la_pole_hz", "la_q", "la_zero_hz", "la_slew", "switch_scale_v",
              "rise_slew", "fall_slew", "mod_a", "bias_a", "loop_hz", "loop_zeta", "pad_vpp", "pad_ramp_ps")
SOURCES = [ROOT / "model" / name for name in ("saadrv_model.sv", "tb_saadrv_model.sv")]


def block_fits(header, netlist, folder):
    """Model parameters from the LA ac and step and the output stage step, at the run's corner."""
    run = lambda name, deck, **options: decks.run(name, ROOT / "benches" / "model" / deck, header, netlist,
                                                  folder, **options)
    parameters = {}

    # The LA ac (the project's ac deck) and the LA step are independent, so they run side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        ac_run = pool.submit(decks.run, "la_ac", ROOT / "benches" / "ac.sp", header, netlist, folder,
                             outputs=["ac.dat"])
        step_run = pool.submit(run, "la_step", "la_step.sp", outputs=["step.dat"])
        ac_work, _ = ac_run.result()
        step_work, log = step_run.result()
    frequency, gain = fit.read_columns(ac_work / "ac.dat", ["frequency", "gain_lin"])
    parameters.update(fit.fit_la_response(frequency, gain))

    time, pad, gate = fit.read_columns(step_work / "step.dat", ["time", "v(padp,padn)", "v(xrig.xdut.gatep,xrig.xdut.gaten)"])
    parameters.update(fit.fit_la_step(time, pad, gate, LA_RISE_AT, LA_FALL_AT))
    parameters["pad_ramp_ps"] = round(parameters.pop("pad_ramp_s") * 1e12)
    gate_cm = printed(log, "gate_cm_v")

    # the gates are driven by a linear ramp with the LA's own 20-80 % edge
    ramp = parameters["la_edge_s"] / 0.6
    work, _ = run("output_step", "output_step.sp", outputs=["transfer.dat", "step.dat"],
                  params={"gate_cm": gate_cm, "gate_half": parameters["la_swing_v"], "gate_ramp": ramp})
    drive, laser = fit.read_columns(work / "transfer.dat", ["v-sweep", "i(v.xlaser.vlaser)"])
    parameters.update(fit.fit_switch(drive, laser, parameters["la_swing_v"]))
    time, laser = fit.read_columns(work / "step.dat", ["time", "i(v.xlaser.vlaser)"])
    parameters.update(fit.fit_output_step(time, laser, OUTPUT_RISE_AT, OUTPUT_FALL_AT, ramp,
                                          parameters["la_swing_v"], parameters["switch_scale_v"], parameters["mod_a"]))
    return parameters


def printed(log, name):
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.strip().startswith(name + " =")]
    if len(values) != 1:
        raise fit.FitError(f"expected one '{name} = ...' line in the run log, found {len(values)}")
    return float(values[0])


# MODEL RUNS

def compile_model(folder):
    binary = Path(folder) / "tb_saadrv_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, parameter_file, out, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+out={out}", *plusargs],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise fit.FitError(f"the model stopped: {(result.stdout + result.stderr).strip()}")
    return out


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} = {parameters[name]:.9g}\n" for name in PARAMETERS))


def fitted_model(header, netlist, folder):
    """Block fits at the run's corner, their parameter file and the compiled model."""
    parameters = block_fits(header, netlist, folder)
    parameter_file = Path(folder) / "params.txt"
    write_parameters(parameters, parameter_file)
    return parameters, parameter_file, compile_model(folder)


def signoff_run(program):
    """Header, netlist and run folder that signoff hands a command bench, or None with the reason printed."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set (the bench runs under signoff)", file=sys.stderr)
        return None


def main():
    run = signoff_run("model.bench")
    if run is None:
        return 1
    header, netlist, folder = run

    try:
        parameters, parameter_file, binary = fitted_model(header, netlist, folder)

        # model on the eye bench's PRBS7
        bits = folder / "prbs7.txt"
        bits.write_text("".join(f"{bit}\n" for bit in sent_bits()))
        (folder / "model").mkdir(exist_ok=True)
        run_model(binary, parameter_file, folder / "model" / "model.dat", f"+bits={bits}",
                  f"+bit_rate={BIT_RATE}")
        model = eye_measure.measure(eye_measure.read_wave(folder / "model" / "model.dat"), None, BIT_RATE)[0]

        # transistors on the eye deck
        work, _ = decks.run("eye", ROOT / "benches" / "eye.sp", header, netlist, folder, outputs=["eye.dat"])
        transistor = eye_measure.run(work, BIT_RATE)
    except (fit.FitError, decks.SimulationError, eye_measure.MeasurementError) as error:
        print(f"model.bench: error: {error}", file=sys.stderr)
        return 1

    figures = {
        "rise_error_pct": 100 * abs(model["rise_ps"] - transistor["rise_ps"]) / transistor["rise_ps"],
        "fall_error_pct": 100 * abs(model["fall_ps"] - transistor["fall_ps"]) / transistor["fall_ps"],
        "rise_ps": model["rise_ps"],
        "fall_ps": model["fall_ps"],
        "eye_height_pct": model["eye_height_pct"],
        "amplitude_ma": model["amplitude_ma"],
        "dj_ps": model["dj_ps"],
        "transistor_rise_ps": transistor["rise_ps"],
        "transistor_fall_ps": transistor["fall_ps"],
        "transistor_eye_height_pct": transistor["eye_height_pct"],
        "transistor_amplitude_ma": transistor["amplitude_ma"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in PARAMETERS:
        print(f"param_{name} = {parameters[name]:.6g}")
    for name in ("la_fit_rms_db", "output_fit_rms_pct"):
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
