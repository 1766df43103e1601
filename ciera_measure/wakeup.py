"""Wake-up figures: READY time, amplitude, phase and frequency at READY, precharge, lock and device voltage."""

import numpy as np

from ciera_measure import bench, waveform
from ciera_measure.devices import device_terminals, vmax_v
from ciera_measure.errors import MeasureError

CORES = 4
FINAL_NS = 10.0
READY_HALF_WINDOW_NS = 1.0
# the tail line is read as the mirror takes it over, after PRE's switching edges
PRECHARGE_DELAY_NS = 0.5
PRECHARGE_WINDOW_NS = 2.0

# a core counts as locked when it runs at this share of the largest amplitude,
# at core 0's frequency and within this phase of core 0
LOCK_AMPLITUDE = 0.5
LOCK_FREQUENCY = 1e-3
LOCK_PHASE_DEG = 45.0


def core_waves(waves, prefix="xdut."):
    return [waves[f"{prefix}p{k}"] - waves[f"{prefix}n{k}"] for k in range(CORES)]


def release_and_ready(t, waves, vdd):
    released = waveform.crossings(t, waves["pd"], vdd / 2, rising=False)
    if released.size == 0:
        raise MeasureError("PD never fell")
    rises = waveform.crossings(t, waves["ready"], vdd / 2, rising=True)
    rises = rises[rises > released[0]]
    if rises.size == 0:
        raise MeasureError("READY never rose after PD fell")
    return released[0], rises[0]


def precharge_end(t, waves, vdd, released):
    """First fall of PRE after the release."""
    falls = waveform.crossings(t, waves["xdut.pre"], vdd / 2, rising=False)
    falls = falls[falls > released]
    if falls.size == 0:
        raise MeasureError("PRE never fell after PD fell")
    return falls[0]


def precharge_error_pct(t, sense, t_fall, start, stop):
    """Tail current as the mirror takes the line over from the precharge, against its final value, in percent."""
    begin = t_fall + PRECHARGE_DELAY_NS * 1e-9
    before = bench.time_mean(t, sense, begin, begin + PRECHARGE_WINDOW_NS * 1e-9)
    final = bench.time_mean(t, sense, start, stop)
    if not final or np.sign(before) != np.sign(final):
        raise MeasureError("the tail sense current is zero or changes sign")
    return abs(before / final - 1) * 100


def frequency_error_ppm(t, core, t_ready, start, stop):
    """Frequency around READY against the final frequency, in ppm."""
    half = READY_HALF_WINDOW_NS * 1e-9
    at_ready = waveform.frequency(t, core, t_ready - half, t_ready + half)
    final = waveform.frequency(t, core, start, stop)
    return abs(at_ready / final - 1) * 1e6


def locked_count(t, cores, start, stop):
    amplitudes = [waveform.amplitude(t, v, start, stop) for v in cores]
    reference = waveform.frequency(t, cores[0], start, stop)
    count = 0
    for v, amp in zip(cores, amplitudes):
        if amp < LOCK_AMPLITUDE * max(amplitudes):
            continue
        try:
            if abs(waveform.frequency(t, v, start, stop) / reference - 1) > LOCK_FREQUENCY:
                continue
            if abs(waveform.phase_deg(t, cores[0], v, start, stop)) > LOCK_PHASE_DEG:
                continue
        except MeasureError:
            continue
        count += 1
    return count


def amplitude_error_pct(t, cores, t_ready, start, stop):
    half = READY_HALF_WINDOW_NS * 1e-9
    worst = 0.0
    for v in cores:
        final = waveform.amplitude(t, v, start, stop)
        at_ready = waveform.amplitude(t, v, t_ready - half, t_ready + half)
        worst = max(worst, abs(at_ready / final - 1) * 100)
    return worst


def body():
    waves = bench.load("wakeup.raw")
    vdd = bench.supply("vdd")
    t = waves["time"]
    stop = t[-1]
    start = stop - FINAL_NS * 1e-9
    cores = core_waves(waves)
    half = READY_HALF_WINDOW_NS * 1e-9
    figures = bench.Figures()

    timing = {}

    def wake():
        timing["release"], timing["ready"] = release_and_ready(t, waves, vdd)
        return (timing["ready"] - timing["release"]) * 1e9

    figures.put("wake_ns", wake)
    if "ready" in timing:
        t_ready = timing["ready"]
        figures.put("amp_err_pct", lambda: amplitude_error_pct(t, cores, t_ready, start, stop))
        figures.put("phase_ready_deg",
                    lambda: waveform.worst_phase_deg(t, cores, t_ready - half, t_ready + half))
        figures.put("freq_ready_ppm",
                    lambda: frequency_error_ppm(t, cores[0], t_ready, start, stop))

    def precharge():
        t_fall = precharge_end(t, waves, vdd, timing["release"])
        return precharge_error_pct(t, waves["i(vsense)"], t_fall, start, stop)

    if "release" in timing:
        figures.put("precharge_err_pct", precharge)
    figures.put("phase_ss_deg", lambda: waveform.worst_phase_deg(t, cores, start, stop))
    figures.put("f_ghz", lambda: waveform.frequency(t, cores[0], start, stop) / 1e9)
    figures.put("locked_cores", lambda: locked_count(t, cores, start, stop))
    figures.put("vmax_v", lambda: vmax_v(waves, device_terminals(bench.netlist_text())))
    figures.finish()


if __name__ == "__main__":
    bench.main(body)
