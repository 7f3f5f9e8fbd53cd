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
LOW_PRECHARGE = 0.3       # V, a partly discharged output (DR6)
RESTART_PRECHARGE = 0.6   # V, enabled again while in regulation (DR11)
LATCH_READ = 200e-9       # s after an SW2 opening at which the latch's decision is read, inside the deck's record of the last pulse
STEP_NOISE = 1e-6        # A, least move of the step source that counts as a load step
STEP_SETTLE = 1.5e-6     # s, a step's 1 us edge is over by then
STEP_LEVELS = 2          # to the high load, then to the low one
STEP_BURSTS = 2          # bursts recorded at each load level
BALANCE_LEAD = 1e-6       # s, OUT is read this long before a no-load burst
BALANCE_SETTLE = 5e-6     # s, after the last pulse of the burst
BALANCE_QUIET = 20e-6     # s, shortest quiet stretch that gives the drain
BALANCE_FALL = 50e-6      # V, least fall of OUT over that stretch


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
    """Valleys, ripple, detector current and efficiency over the bursts into the resistor after
    the first one, which still carries the calibration's own pulses. With load steps, the valleys
    of the bursts at each later level, the first after each step included."""
    time = waves["time"]
    _, t_done, starts, sw2_off = events(waves)
    steps = step_edges(time, waves["istep"])
    resistor_end = steps[0] if steps.size else np.inf
    burst_starts = measure.bursts(starts, BURST_GAP)
    before_steps = burst_starts[burst_starts < resistor_end]
    after_done = before_steps[before_steps > t_done]
    if after_done.size < 3:
        raise measure.MeasureError(f"only {after_done.size} bursts into the resistor after calibration; three are needed")
    steady = after_done[1]
    spans = measure.cycles(before_steps, steady)
    vref = np.mean(waves["vref"])

    emit("valley_error_mv", 1e3 * (measure.valleys(time, waves["out"], before_steps, steady) - vref))
    emit("ripple_mv", 1e3 * measure.ripple(time, waves["out"], spans))
    turned_off = sw2_off[(sw2_off > t_done) & (sw2_off < resistor_end)]
    emit("izcd_ua", 1e6 * measure.current_at(time, waves["il"], turned_off))
    emit("efficiency_pct", measure.efficiency(time, waves["pin"], waves["pout"], spans,
                                              waves["out"], OUTPUT_CAPACITANCE))
    emit("shoot_through_ns", 1e9 * measure.overlap(time, waves["vin"] - waves["sw1g"] > SWITCH_ON,
                                                   waves["sw2g"] > SWITCH_ON))
    emit("bursts", len(spans))
    if steps.size:
        if steps.size != STEP_LEVELS:
            raise measure.MeasureError(f"{steps.size} load steps where {STEP_LEVELS} are needed; "
                                       f"the run ends at {1e6 * time[-1]:.1f} us")
        step_valleys(time, waves, burst_starts, steps, vref)


def step_edges(time, istep):
    """Time at which each load step starts: the step source moving by more than STEP_NOISE from
    the level that it held. A level is read STEP_SETTLE after its step starts."""
    edges = []
    level = istep[0]
    index = 0
    while True:
        moved = np.nonzero(np.abs(istep[index:] - level) > STEP_NOISE)[0]
        if moved.size == 0:
            return np.array(edges)
        index += moved[0]
        edges.append(time[max(index - 1, 0)])
        settled = np.nonzero(time > edges[-1] + STEP_SETTLE)[0]
        if settled.size == 0:
            raise measure.MeasureError(f"the load step at {1e6 * edges[-1]:.1f} us does not settle before the run ends")
        index = settled[0]
        level = istep[index]


def step_valleys(time, waves, burst_starts, steps, vref):
    """Valleys of the bursts at each load level, each level from its step to the next, and the
    worst of them with its sign."""
    ends = np.append(steps[1:], time[-1])
    worst = []
    for number, (step, end) in enumerate(zip(steps, ends), start=1):
        level_starts = burst_starts[(burst_starts > step) & (burst_starts < end)]
        if level_starts.size < STEP_BURSTS:
            raise measure.MeasureError(f"{level_starts.size} bursts after load step {number} at "
                                       f"{1e6 * step:.1f} us; {STEP_BURSTS} are needed")
        errors = 1e3 * (measure.valleys(time, waves["out"], level_starts, step, not_before=step) - vref)
        load = measure.interpolate(time, waves["pout"] / waves["out"], level_starts[0])
        emit(f"step{number}_load_ua", 1e6 * load)
        emit(f"step{number}_valley_error_mv", errors)
        worst.append(errors[np.argmax(np.abs(errors))])
    worst = np.array(worst)
    emit("valley_steps_error_mv", worst[np.argmax(np.abs(worst))])


def check_precharge(waves, precharge):
    if abs(waves["out"][0] - precharge) > 5e-3:
        raise measure.MeasureError(f"OUT starts at {waves['out'][0]:.3f} V, not at the {precharge} V precharge; "
                                   "a failed operating point drops .ic")


def startup(waves, precharge=STARTUP_PRECHARGE):
    """Calibration time and code, and the detector current of the first pulses after it."""
    time = waves["time"]
    check_precharge(waves, precharge)
    t_enable, t_done, _, sw2_off = events(waves)
    emit("calibrated_us", 1e6 * (t_done - t_enable))
    bits = [waves[f"trim{bit}"][-1] > LOGIC_THRESHOLD for bit in range(5)]
    emit("trim_code", sum(int(value) << bit for bit, value in enumerate(bits)))
    after = sw2_off[sw2_off > t_done]
    if after.size == 0:
        raise measure.MeasureError("no pulse after calibration")
    emit("izcd_ua", 1e6 * measure.current_at(time, waves["il"], after))


def load_off(waves):
    """Time of the last point with the load on."""
    time, load = waves["time"], waves["iload"]
    if load[0] <= 0:
        raise measure.MeasureError("the load is off when the run starts")
    off = np.nonzero(load < 0.5 * load[0])[0]
    if off.size == 0:
        raise measure.MeasureError(f"the load never comes off; the run ends at {1e6 * time[-1]:.1f} us")
    return time[off[0] - 1]


def balance(time, iin, out, starts, burst, end):
    """VIN current from the charge balance of one burst: its VIN charge above the quiet current,
    spread over the period in which the drain takes back its OUT step, plus the quiet current.

    The quiet stretch runs from BALANCE_SETTLE after the burst's last pulse to BALANCE_LEAD before
    end. Returns the current, that period and the quiet current.
    """
    pulses = starts[(starts >= burst) & (starts < end)]
    opening = burst - BALANCE_LEAD
    closing = pulses[-1] + BALANCE_SETTLE
    quiet_end = end - BALANCE_LEAD
    if quiet_end - closing < BALANCE_QUIET:
        raise measure.MeasureError(f"{1e6 * (quiet_end - closing):.1f} us of quiet after the burst at "
                                   f"{1e6 * burst:.1f} us; the charge balance needs {1e6 * BALANCE_QUIET:.0f} us")

    quiet_time, quiet_out = measure.window(time, out, closing, quiet_end)
    drain = -np.polyfit(quiet_time - closing, quiet_out, 1)[0]
    if drain * (quiet_end - closing) < BALANCE_FALL:
        raise measure.MeasureError(f"OUT does not fall after the burst at {1e6 * burst:.1f} us")
    quiet = measure.mean_over(time, iin, closing, quiet_end)

    before, after = measure.interpolate(time, out, [opening, closing])
    step = after - before + drain * (closing - opening)
    if step <= 0:
        raise measure.MeasureError(f"OUT does not step up over the burst at {1e6 * burst:.1f} us")
    period = step / drain
    charge = (measure.mean_over(time, iin, opening, closing) - quiet) * (closing - opening)
    return quiet + charge / period, period, quiet


def idle(waves):
    """The 150 uA load stays on through calibration and comes off at the point that the deck
    chose. The current is averaged over whole no-load pulse periods, from the first no-load
    burst to the last one recorded, and checked by the charge balance of the first."""
    time = waves["time"]
    check_precharge(waves, STARTUP_PRECHARGE)
    _, t_done, starts, _ = events(waves)
    t_off = load_off(waves)
    if t_off < t_done:
        raise measure.MeasureError(f"the load comes off at {1e6 * t_off:.1f} us, before cal_done")
    burst_starts = measure.bursts(starts, BURST_GAP)
    free = burst_starts[burst_starts > t_off]
    if free.size < 2:
        raise measure.MeasureError(f"{free.size} no-load bursts where two are needed for a whole period; "
                                   f"the run ends at {1e6 * time[-1]:.1f} us")

    emit("iq_ua", 1e6 * measure.mean_over(time, waves["iin"], free[0], free[-1]))
    emit("idle_periods", free.size - 1)
    emit("idle_period_us", 1e6 * (free[-1] - free[0]) / (free.size - 1))
    current, period, quiet = balance(time, waves["iin"], waves["out"], starts, free[0], free[1])
    emit("iq_balance_ua", 1e6 * current)
    emit("balance_period_us", 1e6 * period)
    emit("iq_quiet_ua", 1e6 * quiet)
    emit("load_off_us", 1e6 * t_off)
    emit("idle_burst_us", 1e6 * free)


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


def low_precharge(waves):
    """Start from a partly discharged output, where the search must wait for the start-up
    threshold (DR6)."""
    startup(waves, LOW_PRECHARGE)


def restart(waves):
    """Enable again with OUT already at VREF: calibration must not pump OUT up (DR11)."""
    time = waves["time"]
    check_precharge(waves, RESTART_PRECHARGE)
    t_enable, t_done, _, _ = events(waves)
    emit("calibrated_us", 1e6 * (t_done - t_enable))
    calibrating = (time >= t_enable) & (time <= t_done)
    emit("out_peak_v", waves["out"][calibrating].max())


def detector_stuck(waves):
    """The detector output is held low from the first pulse after calibration, so phase B ends
    only at the timeout (DR15). The figures are those of that first pulse."""
    time = waves["time"]
    t_stuck = measure.first_crossing(time, waves["stuck"], LOGIC_THRESHOLD, "rise", "stuck")
    starts = measure.crossings(time, waves["hs"], LOGIC_THRESHOLD, "rise")
    starts = starts[starts >= t_stuck]
    if starts.size == 0:
        raise measure.MeasureError("no pulse after the detector is held low")
    sw2_on = measure.crossings(time, waves["sw2g"], 0.5 * np.median(waves["vin"]), "rise")
    sw2_off = measure.crossings(time, waves["sw2g"], 0.5 * np.median(waves["vin"]), "fall")
    sw2_on = sw2_on[sw2_on > starts[0]]
    if sw2_on.size == 0 or not np.any(sw2_off > sw2_on[0]):
        raise measure.MeasureError(f"SW2 does not open after the first stuck pulse; the run ends at {1e6 * time[-1]:.1f} us")
    opened = sw2_off[sw2_off > sw2_on[0]][0]
    span = (time >= starts[0]) & (time <= opened + 1e-6)
    emit("sw2_on_us", 1e6 * (opened - sw2_on[0]))
    emit("il_min_ma", 1e3 * waves["il"][span].min())
    emit("out_drop_mv", 1e3 * (measure.interpolate(time, waves["out"], starts[0]) - waves["out"][span].min()))


def por(waves):
    """VLOGIC and EN rise together. en_i must stay low, with both switches off, until VLOGIC has
    passed the power-on level, and calibration must start from reset."""
    time = waves["time"]
    released = measure.crossings(time, waves["en_i"] - 0.5 * waves["vlogic"], 0.0, "rise")
    released = released[measure.interpolate(time, waves["vlogic"], released) > LOGIC_THRESHOLD]
    if released.size == 0:
        raise measure.MeasureError(f"en_i never rises; the run ends at {1e6 * time[-1]:.1f} us")
    t_release = released[0]
    emit("release_v", measure.interpolate(time, waves["vlogic"], t_release))
    before = time < t_release
    on = (waves["vin"] - waves["sw1g"] > SWITCH_ON) | (waves["sw2g"] > SWITCH_ON)
    emit("switch_on_ns", 1e9 * measure.overlap(time[before], on[before], on[before]))
    starts = measure.crossings(time, waves["hs"], 0.5 * waves["vlogic"][-1], "rise")
    if starts.size == 0:
        raise measure.MeasureError(f"no pulse after release; the run ends at {1e6 * time[-1]:.1f} us")
    emit("done_at_first_pulse", int(measure.interpolate(time, waves["done"], starts[0]) > LOGIC_THRESHOLD))


def latch_flip(waves):
    """Each pulse opens SW2 at a different current. Currents below the flip point read late and
    those above it read early; the flip is the middle of the closest pair that reads both ways."""
    time = waves["time"]
    rail = np.median(waves["vlogic"])
    every_opening = measure.crossings(time, waves["sw2g"], 0.5 * np.median(waves["vin"]), "fall")
    openings = every_opening[every_opening + LATCH_READ < time[-1]]
    if openings.size < 2:
        raise measure.MeasureError(f"{openings.size} SW2 openings where the bisection needs several; "
                                   f"the run ends at {1e6 * time[-1]:.1f} us")
    current = measure.current_at(time, waves["il"], openings)
    late = measure.interpolate(time, waves["late"], openings + LATCH_READ) > 0.5 * rail
    if late.all() or not late.any():
        reading = "late" if late.all() else "early"
        raise measure.MeasureError(f"every opening from {1e6 * current.min():.0f} to {1e6 * current.max():.0f} uA "
                                   f"reads {reading}")
    highest_late = current[late].max()
    lowest_early = current[~late].min()
    emit("latch_flip_ua", 1e6 * 0.5 * (highest_late + lowest_early))
    emit("latch_bracket_ua", 1e6 * (lowest_early - highest_late))
    # exactly one strobe between one opening and the next, or a pulse votes with a stale reading
    rises = measure.crossings(time, waves["strobe"], 0.5 * rail, "rise")
    falls = measure.crossings(time, waves["strobe"], 0.5 * rail, "fall")
    bounds = np.append(every_opening, time[-1])[1:openings.size + 1]
    delays, widths = [], []
    for opening, bound in zip(openings, bounds):
        inside = rises[(rises > opening) & (rises < bound)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} strobes after the SW2 opening at {1e6 * opening:.3f} us")
        ends = falls[falls > inside[0]]
        if ends.size == 0:
            raise measure.MeasureError(f"the strobe after the SW2 opening at {1e6 * opening:.3f} us never ends")
        delays.append(inside[0] - opening)
        widths.append(ends[0] - inside[0])
    emit("strobe_delay_ns", 1e9 * np.array([min(delays), max(delays)]))
    emit("strobe_width_ns", 1e9 * min(widths))


BENCHES = {"regulation": regulation, "startup": startup, "idle": idle, "en_drop": en_drop,
           "low_precharge": low_precharge, "restart": restart, "detector_stuck": detector_stuck,
           "por": por, "latch_flip": latch_flip}
REQUIRED = {
    "regulation": ("out", "vref", "vin", "pin", "pout", "il", "hs", "sw1g", "sw2g", "en", "done", "istep"),
    "startup": ("out", "vin", "il", "hs", "sw2g", "en", "done",
                "trim0", "trim1", "trim2", "trim3", "trim4"),
    "idle": ("out", "iin", "iload", "hs", "sw2g", "vin", "en", "done"),
    "en_drop": ("out", "vin", "en", "sw1g", "sw2g"),
    "restart": ("out", "en", "done", "hs", "sw2g", "vin"),
    "detector_stuck": ("out", "vin", "il", "hs", "sw2g", "stuck"),
    "por": ("vlogic", "vin", "en_i", "hs", "sw1g", "sw2g", "done"),
    "latch_flip": ("vin", "il", "sw2g", "strobe", "late", "vlogic"),
}
REQUIRED["low_precharge"] = REQUIRED["startup"]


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
