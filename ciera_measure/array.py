"""Steady-state lock and amplitude of the four cores on the array bench."""

from ciera_measure import bench, waveform
from ciera_measure.errors import MeasureError
from ciera_measure.wakeup import CORES, locked_count

FINAL_NS = 10.0


def core_waves(waves):
    names = [f"v({side}{k})" for k in range(CORES) for side in "pn"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not in the waveforms")
    return [waves[f"v(p{k})"] - waves[f"v(n{k})"] for k in range(CORES)]


def body():
    waves = bench.load("array.raw")
    t = waves["time"]
    stop = t[-1]
    start = stop - FINAL_NS * 1e-9
    cores = core_waves(waves)
    figures = bench.Figures()
    figures.put("locked_cores", lambda: locked_count(t, cores, start, stop))
    figures.put("phase_deg", lambda: waveform.worst_phase_deg(t, cores, start, stop))
    figures.put("f_ghz", lambda: waveform.frequency(t, cores[0], start, stop) / 1e9)
    figures.put("amp_v", lambda: min(waveform.amplitude(t, v, start, stop) for v in cores))
    figures.finish()


if __name__ == "__main__":
    bench.main(body)
