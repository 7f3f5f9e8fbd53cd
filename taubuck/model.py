"""Block benches at sign-off's corner, then the real-number model with their figures.

Usage: python3 -m taubuck.model [--agreement]
Run by sign-off as a command bench: the corner comes from SIGNOFF_* and the runs go in
$SIGNOFF_DIR. --agreement also runs the whole circuit on transistors into the same load and
prints the gap between the two efficiencies.
"""

import argparse
import contextlib
import io
import os
import re
import subprocess
import sys
from pathlib import Path

from taubuck import measure, spectrum
from taubuck.post import REQUIRED, regulation as transistor_figures
from taubuck.waveform import WaveformError, load as load_waves

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/model_tb.sv", "model/taubuck_model.sv", "rtl/cal_ctrl.sv")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# BOARD
INDUCTANCE = 100e-6
DCR = 4.0
CAPACITANCE = 100e-9
VREF = 0.6

# DESIGN VALUES
# The sequencer's phase B timeout, which no block bench reaches, and the body diode that takes
# a residual current once SW2 is open. The latch is taken to flip at zero current: its flip
# point is held to +-20 uA by the latch_flip row and is not measured here.
TIMEOUT = 3.0e-6
DIODE_DROP = 0.7
FLIP_CURRENT = 0.0

# A trip current below -VIN / DCR, which phase B never reaches, for a detector that never trips
NEVER_TRIPS = -10.0

# RECORDS
SAMPLE_NS = 500
SETTLE_US = 2000           # from enable to the start of a spectrum record
RECORD_US = 40000
EFFICIENCY_SPAN_US = (1000, 5000)


# BENCH FIGURES
PULSE_FIGURES = ("model_ton_ns", "model_done_ns", "model_strobe_ns", "model_rsw1_ohm", "model_rsw2_ohm",
                 "model_charge_a_nc", "model_e_vin_pj", "model_e_vlogic_pj", "model_window_ns", "wait2_ns",
                 "model_tripped")
TRIP_FIGURES = ("model_izc_ua", "model_loop_ns")
DETECTOR_FIGURES = ("th_static_mv_c0", "th_static_mv_c16", "th_static_mv_c31")
COMPARATOR_FIGURES = ("t_fall_us", "t_rise_us", "center_mv", "th_startup_mv", "iq_na")
BIAS_FIGURES = ("t_ok_us", "ivin_na", "i_cmp_na", "i_seq_na")


class ModelError(Exception):
    """A bench or model run that failed or left out a figure."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ModelError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VLOGIC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by sign-off: {', '.join(missing)} unset")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vin": number(os.environ["SIGNOFF_VDD"]),
        "vlogic": number(os.environ["SIGNOFF_VLOGIC"]),
        "iload": number(os.environ.get("SIGNOFF_ILOAD") or "0"),
        "rload": number(os.environ.get("SIGNOFF_RLOAD") or "0"),
    }


def figures(text, wanted, source, optional=()):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in (*wanted, *optional):
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise ModelError(f"{source}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")
    return found


# BLOCK BENCHES
def spice(setup, name, deck, wanted, edit=None, optional=()):
    """Runs a project deck with sign-off's header and netlist in a folder of its own."""
    folder = setup["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    if edit:
        body = edit(body)
    text = f"{lines[0]}\n.include {setup['header']}\n.include {setup['netlist']}\n{body}\n"
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise ModelError(f"{deck} failed at this corner; see {folder / 'run.log'}")
    found = figures(log, wanted, deck, optional)
    return {key: values[-1] for key, values in found.items()}


def kit_cells():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def block_parameters(setup):
    # The pulse bench loads the latch's output with a kit buffer, which the netlist lacks. The
    # detector bench reads in the bias block's schematic, which the netlist already holds.
    def with_kit_cells(body):
        return f".include {kit_cells()}\n{body}"

    def without_bias(body):
        body, count = re.subn(r"^\.include spice/bias\.spice\n", "", body, flags=re.MULTILINE)
        if count != 1:
            raise ModelError("benches/blocks/zcd.sp: no '.include spice/bias.spice' line to drop")
        return body

    pulse = spice(setup, "pulse", "benches/blocks/ontime.sp", PULSE_FIGURES, with_kit_cells, TRIP_FIGURES)
    detector = spice(setup, "detector", "benches/blocks/zcd.sp", DETECTOR_FIGURES, without_bias)
    comparator = spice(setup, "comparator", "benches/blocks/comparator.sp", COMPARATOR_FIGURES)
    bias = spice(setup, "bias", "benches/blocks/bias.sp", BIAS_FIGURES)
    if pulse["model_tripped"] == 0:
        print("model: zc never fell in phase B of the pulse bench, so the model's detector never trips"
              f" and phase B ends at the {TIMEOUT * 1e6:g} us timeout", file=sys.stderr)
    return parameters(setup["vin"], setup["vlogic"], pulse, detector, comparator, bias)


def present(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no figure {', '.join(missing)}")


def parameters(vin, vlogic, pulse, detector, comparator, bias):
    """The model's parameters from the figures of the pulse, detector, comparator and bias benches."""
    present(pulse, PULSE_FIGURES, "benches/blocks/ontime.sp")
    present(detector, DETECTOR_FIGURES, "benches/blocks/zcd.sp")
    present(comparator, COMPARATOR_FIGURES, "benches/blocks/comparator.sp")
    present(bias, BIAS_FIGURES, "benches/blocks/bias.sp")

    # TRIP
    # With no trip in the bench there is no loop delay to measure either. The timeout then ends
    # phase B, whatever the delay.
    if pulse["model_tripped"] == 1:
        present(pulse, TRIP_FIGURES, "benches/blocks/ontime.sp")
        detect_current_mid = pulse["model_izc_ua"] * 1e-6
        loop_delay = pulse["model_loop_ns"] * 1e-9
    elif pulse["model_tripped"] == 0:
        detect_current_mid = NEVER_TRIPS
        loop_delay = 0.0
    else:
        raise ModelError(f"benches/blocks/ontime.sp: model_tripped is {pulse['model_tripped']:g}, not 0 or 1")

    # QUIESCENT CURRENTS
    # The bias bench loads the comparator's mirror with a diode from VIN, which the
    # comparator's own quiescent current already holds.
    quiescent_vin = (bias["ivin_na"] - bias["i_cmp_na"] + comparator["iq_na"]) * 1e-9
    quiescent_vlogic = bias["i_seq_na"] * 1e-9
    window = pulse["model_window_ns"] * 1e-9

    # The comparator bench ramps OUT at 10 mV/us through VREF. Its delays are stated from the
    # crossing of VREF, so the offset's share of each is moved into the threshold.
    ramp_mv_per_us = 10.0
    offset_us = comparator["center_mv"] / ramp_mv_per_us
    return {
        "on_time": pulse["model_ton_ns"] * 1e-9,
        "r_sw1": pulse["model_rsw1_ohm"],
        "r_sw2": pulse["model_rsw2_ohm"],
        "detect_current_mid": detect_current_mid,
        "loop_delay": loop_delay,
        "done_delay": pulse["model_done_ns"] * 1e-9,
        "strobe_delay": pulse["model_strobe_ns"] * 1e-9,
        "wait_time": pulse["wait2_ns"] * 1e-9,
        "pulse_energy_vin": pulse["model_e_vin_pj"] * 1e-12 - vin * pulse["model_charge_a_nc"] * 1e-9
                            - vin * quiescent_vin * window,
        "pulse_energy_vlogic": pulse["model_e_vlogic_pj"] * 1e-12 - vlogic * quiescent_vlogic * window,
        "threshold_low": detector["th_static_mv_c0"] * 1e-3,
        "threshold_mid": detector["th_static_mv_c16"] * 1e-3,
        "threshold_high": detector["th_static_mv_c31"] * 1e-3,
        "comparator_offset": comparator["center_mv"] * 1e-3,
        "startup_offset": comparator["th_startup_mv"] * 1e-3,
        "comparator_delay_rise": (comparator["t_rise_us"] + offset_us) * 1e-6,
        "comparator_delay_fall": (comparator["t_fall_us"] - offset_us) * 1e-6,
        "bias_delay": bias["t_ok_us"] * 1e-6,
        "quiescent_vin": quiescent_vin,
        "quiescent_vlogic": quiescent_vlogic,
    }


# MODEL
def compile_model(folder):
    program = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), "-s", "model_tb", *sources],
                            capture_output=True, text=True)
    (folder / "model.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model does not compile:\n{result.stdout}{result.stderr}")
    return program


def run_model(setup, program, parameters, name, load_current, load_resistance, stop_us, record_start_us):
    folder = setup["folder"]
    values = dict(parameters, vin=setup["vin"], vlogic=setup["vlogic"], vref=VREF,
                  inductance=INDUCTANCE, dcr=DCR, capacitance=CAPACITANCE,
                  load_current=load_current, load_resistance=load_resistance,
                  timeout_time=TIMEOUT, diode_drop=DIODE_DROP, flip_current=FLIP_CURRENT,
                  out_start=0.0)
    record = folder / f"{name}.record"
    arguments = [f"+{key}={value:.9g}" for key, value in values.items()]
    arguments += [f"+stop_us={stop_us}", f"+record_start_us={record_start_us}",
                  f"+sample_ns={SAMPLE_NS}", f"+record={record}"]
    (folder / f"{name}.parameters").write_text("\n".join(arguments) + "\n")
    result = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "model complete" not in log:
        raise ModelError(f"the model run {name} did not finish; see {folder / (name + '.log')}")
    found = figures(log, ("pulses", "trim_code"), name)
    found["calibrated_us"] = optional(log, "calibrated_us")
    return log, found, record


def optional(log, name):
    """Values of a figure that the model prints only once it has happened."""
    values = [float(match.group(2)) for match in map(FIGURE.match, log.splitlines())
              if match and match.group(1) == name]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taubuck.model")
    parser.add_argument("--agreement", action="store_true")
    options = parser.parse_args(argv)
    try:
        setup = corner()
        parameters = block_parameters(setup)
        for key, value in parameters.items():
            print(f"parameter {key} {value:.6g}")
        program = compile_model(setup["folder"])
        if options.agreement:
            agreement(setup, program, parameters)
        else:
            converter(setup, program, parameters)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


def converter(setup, program, parameters):
    """Start-up from 0 V at the load, then a 40 ms record of regulation."""
    log, found, record = run_model(setup, program, parameters, "converter", setup["iload"], 0.0,
                                   SETTLE_US + RECORD_US, SETTLE_US)
    # A converter that never reaches regulation gets the record's length as its figure, a
    # lower bound that fails the row, and says so.
    startup = optional(log, "startup_us")
    if not startup:
        startup = [SETTLE_US + RECORD_US - 1.0]
        print(f"model: OUT never reached VREF - 20 mV after calibration in {startup[0]:.0f} us", file=sys.stderr)
    izcd = optional(log, "izcd_ua")
    waves = spectrum.read_record(record)
    print(f"startup_us = {startup[0]:.4g}")
    for value in found["calibrated_us"]:
        print(f"calibrated_us = {value:.4g}")
    print(f"trim_code = {found['trim_code'][0]:.0f}")
    for value in izcd:
        print(f"izcd_ua = {value:.4g}")
    print(f"inband_dbv = {spectrum.inband_dbv(waves['time'], waves['out']):.4g}")
    print(f"pulses = {found['pulses'][0]:.0f}")
    record.unlink()


def agreement(setup, program, parameters):
    """Model and transistor efficiencies into the same resistor."""
    if setup["rload"] <= 0:
        raise ModelError("the agreement bench needs rload")
    start, end = EFFICIENCY_SPAN_US
    _, _, record = run_model(setup, program, parameters, "agreement", 0.0, setup["rload"], end, 0)
    waves = spectrum.read_record(record)
    model = spectrum.efficiency(waves, start * 1e-6, end * 1e-6, CAPACITANCE)
    record.unlink()

    transistor = whole_circuit(setup)
    print(f"model_efficiency_pct = {model:.4g}")
    print(f"transistor_efficiency_pct = {transistor:.4g}")
    print(f"efficiency_gap_pp = {abs(model - transistor):.4g}")


# TRANSISTOR RUN
def whole_circuit(setup):
    """The regulation deck into rload at this corner, and its efficiency as that bench gives it."""
    folder = setup["folder"] / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    # Sign-off fills in $ROOT and the kit's standard cells for its own decks only. This run
    # gets a copy of the top level that reads the logic's compiled RTL through a link in its
    # folder, and the kit's cell netlist.
    program = ROOT / "build/cal_ctrl.vvp"
    if not program.is_file():
        raise ModelError(f"{program} is missing; make build compiles it")
    link = folder / "cal_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(program)
    top = (ROOT / "spice/taubuck.spice").read_text().replace("$ROOT/build/cal_ctrl.vvp", "./cal_ctrl.vvp")
    (folder / "taubuck.spice").write_text(top)

    def edit(body):
        body = body.replace(".include spice/taubuck.spice",
                            f".include {kit_cells()}\n.include {folder / 'taubuck.spice'}")
        body, count = re.subn(r"^\.param rload=\S+", f".param rload={setup['rload']:.6g}", body, flags=re.MULTILINE)
        if count != 1:
            raise ModelError("benches/regulation.sp: no '.param rload=' line to set")
        return body

    spice(setup, "transistor", "benches/regulation.sp", (), edit)
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            transistor_figures(load_waves(folder / "waves.txt", REQUIRED["regulation"]))
    except (WaveformError, measure.MeasureError) as error:
        raise ModelError(f"transistor run: {error}") from None
    (folder / "figures.txt").write_text(printed.getvalue())
    found = figures(printed.getvalue(), ("efficiency_pct",), "regulation")
    return found["efficiency_pct"][-1]


if __name__ == "__main__":
    sys.exit(main())
