"""Figures of the whole-circuit benches, printed as 'name = number' for sign-off.

Usage: python3 -m taubuck.post BENCH [WAVEFORM]
The waveform defaults to waves.txt in $SIGNOFF_DIR (or the current folder).
"""

import os
import sys
from pathlib import Path

import numpy as np

from taubuck import measure
from taubuck.waveform import WaveformError, load

SWITCH_ON = 0.5           # gate overdrive (V) from which a switch counts as on
LOGIC_THRESHOLD = 0.5     # V, below half of the lowest VLOGIC (1.08 V)
BURST_GAP = 3e-6          # pulses closer than this belong to one burst
OUTPUT_CAPACITANCE = 100e-9
STARTUP_PRECHARGE = 0.5   # V, the output at enable that the calibration time is stated from


def events(waves):
    """Enable, calibration done, pulse starts and SW2 turn-offs, in seconds."""
    time = waves["time"]
    t_enable = measure.first_crossing(time, waves["en"], LOGIC_THRESHOLD, "rise", "en")
    try:
        t_done = measure.first_crossing(time, waves["done"], LOGIC_THRESHOLD, "rise", "cal_done")
    except measure.MeasureError:
        raise measure.MeasureError(f"cal_done never rises; the run ends at {1e6 * time[-1]:.1f} us") from None
    starts = measure.crossings(time, waves["hs"], LOGIC_THRESHOLD, "rise")
    sw2_off = measure.crossings(time, waves["sw2g"], 0.5 * np.median(waves["vin"]), "fall")
    return t_enable, t_done, starts, sw2_off


def emit(name, values):
    for value in np.atleast_1d(values):
        print(f"{name} = {value:.6g}")


def regulation(waves):
    time = waves["time"]
    _, t_done, starts, sw2_off = events(waves)
    burst_starts = measure.bursts(starts, BURST_GAP)
    after_done = burst_starts[burst_starts > t_done]
    if after_done.size < 3:
        raise measure.MeasureError(f"only {after_done.size} bursts after calibration; three are needed")
    # the first burst after calibration still carries the calibration's own pulses
    steady = after_done[1]
    spans = measure.cycles(burst_starts, steady)
    vref = np.mean(waves["vref"])

    emit("valley_error_mv", 1e3 * (measure.valleys(time, waves["out"], burst_starts, steady) - vref))
    emit("ripple_mv", 1e3 * measure.ripple(time, waves["out"], spans))
    emit("izcd_ua", 1e6 * measure.current_at(time, waves["il"], sw2_off[sw2_off > t_done]))
    emit("efficiency_pct", measure.efficiency(time, waves["pin"], waves["pout"], spans,
                                              waves["out"], OUTPUT_CAPACITANCE))
    emit("shoot_through_ns", 1e9 * measure.overlap(time, waves["vin"] - waves["sw1g"] > SWITCH_ON,
                                                   waves["sw2g"] > SWITCH_ON))
    emit("bursts", len(spans))


def startup(waves):
    """Valleys are those of the comparator-led bursts once OUT has first come back to VREF after
    calibration, since OUT is still rising from calibration before that."""
    time = waves["time"]
    if abs(waves["out"][0] - STARTUP_PRECHARGE) > 5e-3:
        raise measure.MeasureError(f"OUT starts at {waves['out'][0]:.3f} V, not at the {STARTUP_PRECHARGE} V precharge; "
                                   "a failed operating point drops .ic")
    t_enable, t_done, starts, sw2_off = events(waves)
    emit("calibrated_us", 1e6 * (t_done - t_enable))
    bits = [waves[f"trim{bit}"][-1] > LOGIC_THRESHOLD for bit in range(5)]
    emit("trim_code", sum(int(value) << bit for bit, value in enumerate(bits)))
    after = sw2_off[sw2_off > t_done]
    if after.size == 0:
        raise measure.MeasureError("no pulse after calibration")
    emit("izcd_ua", 1e6 * measure.current_at(time, waves["il"], after))
    vref = np.mean(waves["vref"])
    settled = time > t_done
    reached = measure.crossings(time[settled], waves["out"][settled], vref, "rise")
    if reached.size == 0:
        raise measure.MeasureError(f"OUT does not reach VREF after calibration; the run ends at {1e6 * time[-1]:.1f} us")
    burst_starts = measure.bursts(starts, BURST_GAP)
    led = burst_starts[burst_starts > reached[0]]
    if led.size == 0:
        raise measure.MeasureError("no comparator-led burst after OUT has reached VREF")
    emit("valley_error_mv", 1e3 * (measure.valleys(time, waves["out"], led, reached[0], not_before=reached[0]) - vref))


def idle(waves):
    """The load is taken off at the first pulse after calibration. The current is averaged over
    whole no-load pulse periods, from the first no-load burst to the last one recorded."""
    time = waves["time"]
    _, t_done, starts, _ = events(waves)
    after = starts[starts > t_done]
    if after.size == 0:
        raise measure.MeasureError("no pulse after calibration")
    burst_starts = measure.bursts(starts, BURST_GAP)
    free = burst_starts[burst_starts > after[0]]
    if free.size < 2:
        raise measure.MeasureError(f"{free.size} no-load bursts where two are needed for a whole period; "
                                   f"the run ends at {1e6 * time[-1]:.1f} us")
    emit("iq_ua", 1e6 * measure.mean_over(time, waves["iin"], free[0], free[-1]))
    emit("idle_periods", free.size - 1)


def en_drop(waves):
    """Both switches must be off at once after EN falls, and OUT must stay low."""
    time = waves["time"]
    t_drop = measure.first_crossing(time, waves["en"], LOGIC_THRESHOLD, "fall", "en")
    if time[-1] < t_drop + 1e-6:
        raise measure.MeasureError(f"the run ends {1e9 * (time[-1] - t_drop):.0f} ns after EN falls; 1 us is needed")
    after = time >= t_drop
    on = (waves["vin"] - waves["sw1g"] > SWITCH_ON) | (waves["sw2g"] > SWITCH_ON)
    still_on = time[after & on]
    emit("en_off_ns", 1e9 * (still_on.max() - t_drop) if still_on.size else 0.0)
    emit("out_peak_v", waves["out"][after].max())


BENCHES = {"regulation": regulation, "startup": startup, "idle": idle, "en_drop": en_drop}
REQUIRED = {
    "regulation": ("out", "vref", "vin", "pin", "pout", "il", "hs", "sw1g", "sw2g", "en", "done"),
    "startup": ("out", "vref", "vin", "il", "hs", "sw2g", "en", "done",
                "trim0", "trim1", "trim2", "trim3", "trim4"),
    "idle": ("iin", "hs", "sw2g", "vin", "en", "done"),
    "en_drop": ("out", "vin", "en", "sw1g", "sw2g"),
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m taubuck.post {{{','.join(BENCHES)}}} [WAVEFORM]", file=sys.stderr)
        return 2
    bench = argv[1]
    default = Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt"
    path = Path(argv[2]) if len(argv) == 3 else default
    try:
        BENCHES[bench](load(path, REQUIRED[bench]))
    except (WaveformError, measure.MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
