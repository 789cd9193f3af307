#!/usr/bin/env python3
"""Output switch bench (outsw): shortest clkout pulse over both switch directions."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.outsw import average_power, pulses, runts, select_time, shortest, switch_done  # noqa: E402
from measure.waveform import MeasureError, load_wrdata, print_figure  # noqa: E402

REF_PERIOD = 10e-9
REF_FALL = 5.05e-9
PHASES = 8
FREQUENCIES = (1.2e9, 0.8e9)
STOP = 96e-9
VECTORS = ["v(selsyn)", "v(clkout)", "i(vdut)"]


def schedule(period):
    """Oscillator delay and select edges for each phase.

    We step the select edge by an eighth of a period against the oscillator and the
    oscillator by three eighths against ref, so both relations take eight values.
    The rising select lands within a period of the ref falling edge at 25 ns, where
    the ref synchronizer samples it. The falling one is placed so that envco drops
    within a period or so of the ref falling edge at 65 ns.
    """
    cases = []
    for phase in range(PHASES):
        delay = (3 * phase % PHASES) * period / PHASES
        offset = delay + phase * period / PHASES
        cases.append({
            "phase": phase,
            "vco_delay": delay,
            "sel_up": REF_FALL + 2 * REF_PERIOD - period - 50e-12 + offset,
            "sel_down": REF_FALL + 6 * REF_PERIOD - 2.5 * period - 50e-12 + offset,
        })
    return cases


def control(period, cases, tag):
    step = period / 64
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(VECTORS)]
    for case in cases:
        lines += [
            f"alterparam vco_delay={case['vco_delay']:.6g}",
            f"alterparam sel_up={case['sel_up']:.6g}",
            f"alterparam sel_down={case['sel_down']:.6g}",
            "reset",
            f"tran 2p {STOP:.6g} 0 {step:.3g}",
            f"wrdata {tag}_{case['phase']}.txt " + " ".join(VECTORS),
            "destroy all",
        ]
    lines += [".endc", ""]
    return "\n".join(lines)


def measure_case(path, vdd):
    data = load_wrdata(path, VECTORS)
    time, select, clock = data["time"], data["v(selsyn)"], data["v(clkout)"]
    if time[-1] < STOP * 0.999:
        raise MeasureError(f"{path.name} stops at {time[-1]:.4g} s")

    # ref pulses are about 5 ns long, oscillator pulses under 0.7 ns
    boundary = REF_PERIOD / 4
    selected_up = select_time(time, select, vdd, "rise")
    selected_down = select_time(time, select, vdd, "fall", after=selected_up)
    start = selected_up - REF_PERIOD
    found = pulses(time, clock, vdd, start, STOP)

    highs = [pulse for pulse in found if pulse.level == "high"]
    if not highs or highs[0].width < boundary:
        raise MeasureError(f"{path.name}: clkout is not on ref before the switch")

    done_up = switch_done(found, selected_up, boundary, to_faster=True)
    done_down = switch_done(found, selected_down, boundary, to_faster=False)
    if done_up > selected_down:
        raise MeasureError(f"{path.name}: the switch to vco finished after selsyn fell")

    return {
        "pulses": found,
        "runts": runts(time, clock, vdd, start, STOP),
        "cycles": max(done_up - selected_up, done_down - selected_down) / REF_PERIOD,
        "time": time,
        "current": data["i(vdut)"],
        "done_up": done_up,
        "selected_down": selected_down,
    }


def main():
    settings = ngspice.corner()
    vdd = settings["vdd"]
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    deck = (ROOT / "bench" / "outsw" / "outsw.sp").read_text()

    worst_pct = None
    worst_cycles = 0.0
    power = None
    for frequency in FREQUENCIES:
        period = 1 / frequency
        tag = f"f{round(frequency / 1e6)}"
        cases = schedule(period)
        (folder / "params.spice").write_text(
            f".param vdd={vdd}\n.param period={period:.6g}\n"
            f".param vco_delay=0 sel_up=20n sel_down=60n\n")
        (folder / "control.spice").write_text(control(period, cases, tag))
        ngspice.run(deck, folder, f"outsw_{tag}")

        lists = []
        runt_seen = False
        for case in cases:
            path = folder / f"{tag}_{case['phase']}.txt"
            result = measure_case(path, vdd)
            if result["runts"]:
                # a runt counts as a pulse of no width
                print(f"# {tag} phase {case['phase']}: runt on clkout at {result['runts'][0] * 1e9:.3f} ns")
                runt_seen = True
            lists.append(result["pulses"])
            worst_cycles = max(worst_cycles, result["cycles"])
            narrowest = min(result["pulses"], key=lambda pulse: pulse.width)
            print(f"# {tag} phase {case['phase']}: shortest {narrowest.level} pulse "
                  f"{narrowest.width * 1e12:.0f} ps at {narrowest.start * 1e9:.3f} ns, "
                  f"{result['cycles']:.2f} ref cycles")

            if frequency == FREQUENCIES[0] and case["phase"] == 0:
                # one ref period in vco mode, so the ref buffer's share is counted too
                window = result["done_up"] + period
                if window + REF_PERIOD > result["selected_down"]:
                    raise MeasureError("no full ref period in vco mode for the power window")
                power = average_power(result["time"], result["current"], vdd, window, window + REF_PERIOD)

        narrowest = shortest(lists)
        pct = 0.0 if runt_seen else 100 * narrowest.width / period
        print_figure(f"min_pulse_pct_{tag}", pct)
        worst_pct = pct if worst_pct is None else min(worst_pct, pct)

    print_figure("min_pulse_pct", worst_pct)
    print_figure("switch_cycles", worst_cycles)
    print_figure("power_mw", power * 1e3)


if __name__ == "__main__":
    ngspice.bench_main("outsw", main)
