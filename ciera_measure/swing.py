"""Steady-state figures: swing at the divider input, power and device voltage."""

from ciera_measure import bench, waveform
from ciera_measure.devices import device_terminals, vmax_v

FINAL_NS = 10.0


def supply_currents_ma(waves, t, start, stop):
    """Mean current drawn from VDD, from VTANK and through the IREF pin, in mA."""
    # source currents flow into the positive terminal, so a supply's own current is negative
    return {
        "vdd": -bench.time_mean(t, waves["i(vdd)"], start, stop) * 1e3,
        "vtank": -bench.time_mean(t, waves["i(vtank)"], start, stop) * 1e3,
        "iref": bench.time_mean(t, waves["i(viref)"], start, stop) * 1e3,
    }


def power_mw(waves, t, start, stop):
    vdd = bench.supply("vdd")
    vtank = bench.supply("vtank")
    current = supply_currents_ma(waves, t, start, stop)
    return current["vdd"] * vdd + current["vtank"] * vtank + current["iref"] * vdd


def body():
    waves = bench.load("swing.raw")
    t = waves["time"]
    stop = t[-1]
    start = stop - FINAL_NS * 1e-9
    figures = bench.Figures()
    figures.put("swing_mv",
                lambda: waveform.amplitude(t, waves["lop"] - waves["lon"], start, stop) * 1e3)
    figures.put("power_mw", lambda: power_mw(waves, t, start, stop))
    figures.put("vdd_ma", lambda: supply_currents_ma(waves, t, start, stop)["vdd"])
    figures.put("vtank_ma", lambda: supply_currents_ma(waves, t, start, stop)["vtank"])
    figures.put("vmax_v", lambda: vmax_v(waves, device_terminals(bench.netlist_text())))
    figures.finish()


if __name__ == "__main__":
    bench.main(body)
