#!/usr/bin/env python3
"""Phase-step response of the sampled loop, period by period, for choosing C2."""

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.loop import overshoot_pct, settle_ns  # noqa: E402

PERIOD = 10.0
SAMPLE = 5.0
SHARE_START = 5.2
SHARE_TAU = 0.6
LAG = 2.5
QUADRATURE = 2.5
C1 = 2.4

# Figures of the mssf_pole and ring benches and of the lock_int runs at each
# corner: pole_z, kpd_v_per_ns at quadrature, K_VCO/f of the band near 1 GHz
# (1/V), the lock lag (ns) and the measured overshoot (%). tau is the
# detector's R_eq(C0 + C1), 2.24 ns at tt, scaled by the passives' corner.
CORNERS = {
    "tt": {"z": 0.659, "kpd": 0.401, "kvco": 0.0737, "lock": 2.49, "tau": 2.24, "overshoot": 32},
    "ss": {"z": 0.740, "kpd": 0.428, "kvco": 0.0616, "lock": 2.16, "tau": 2.24 * 1.39, "overshoot": 27},
    "ff": {"z": 0.608, "kpd": 0.333, "kvco": 0.0995, "lock": 2.84, "tau": 2.24 * 0.67, "overshoot": 37},
}


def residue(z, c2):
    """Share of C1's old charge that survives ph1, from the measured pole with the drawn C2."""
    return 1 - (1 - z) * (C1 + c2) / C1


def step_response(kpd, kvco, survive, c2, lag_ns, tau, periods=60, step=1.0, dt=0.01):
    """Centre-tap lag (ns) at each reference edge after a lag step, in deviation from lock.

    Within each period the detector is sampled as ph1 ends, C1 then shares
    with C2 through S2 during ph2, and the oscillator integrates vctrl
    continuously, so the tap edge at LAG sees the vctrl of both shares.
    """
    share = C1 / (C1 + c2)
    phase, vctrl, v1, drive = step, 0.0, 0.0, 0.0
    lags = []
    steps = int(round(PERIOD / dt))
    for _ in range(periods):
        lag, target, start = None, None, None
        for index in range(steps):
            t = index * dt
            if lag is None and t >= LAG:
                lag = phase
            if target is None and t >= SAMPLE:
                detector = kpd * tau * math.expm1(lag / tau)
                v1 = (1 - survive) * detector + survive * v1
                start = vctrl
                target = share * v1 + (1 - share) * vctrl
            if target is not None and t >= SHARE_START:
                vctrl = target + (start - target) * math.exp(-(t - SHARE_START) / SHARE_TAU)
            drive += (vctrl - drive) * min(dt / lag_ns, 1.0)
            phase -= kvco * drive * dt
        v1 = vctrl
        lags.append(lag)
    return np.array(lags)


def figures(lags):
    times = np.arange(lags.size) * PERIOD * 1e-9
    return overshoot_pct(times, lags, 0.0, 0.0), settle_ns(times, lags, 0.0, 0.0)


def ringing_mhz(lags):
    crossings = np.nonzero(np.diff(np.sign(lags)) != 0)[0]
    if crossings.size < 3:
        return float("nan")
    return 1e3 / (2 * np.mean(np.diff(crossings[:4])) * PERIOD)


def slope_at_lock(corner):
    """K_PD at the lock lag, from the exponential sampled characteristic."""
    return corner["kpd"] * math.exp((corner["lock"] - QUADRATURE) / corner["tau"])


def bandwidth_mhz(kpd, kvco, survive, c2, lag_ns, periods=40, dt=0.01):
    """-3 dB bandwidth, peaking and gain at fREF/4 of the linearized loop, from its z-domain open-loop gain.

    The modulator's pattern enters where the reference phase does, so the
    closed-loop gain at fREF/4 scales its line.

    weights[j] is the lag decrement in the j-th tap interval after a unit
    step of the shared vctrl, with the share and the V-to-I lag in it.
    """
    share = C1 / (C1 + c2)
    a = share * (1 - survive)
    time = np.arange(0, periods * PERIOD, dt)
    shared = np.where(time >= SHARE_START, 1 - np.exp(-np.clip(time - SHARE_START, 0, None) / SHARE_TAU), 0.0)
    drive = np.zeros_like(shared)
    for index in range(1, time.size):
        drive[index] = drive[index - 1] + (shared[index] - drive[index - 1]) * min(dt / lag_ns, 1.0)
    windows = ((time - LAG) // PERIOD).astype(int)
    weights = np.array([kvco * drive[windows == j].sum() * dt for j in range(periods - 1)])
    tail = kvco * PERIOD

    freq = np.linspace(1e4, 50e6, 5000)
    z = np.exp(2j * np.pi * freq * PERIOD * 1e-9)
    powers = z[:, None] ** -np.arange(weights.size)[None, :]
    vco = ((weights - tail)[None, :] * powers).sum(axis=1) + tail / (1 - 1 / z)
    loop = kpd * a / (1 - (1 - a) / z) * vco / z
    magnitude = 20 * np.log10(np.abs(loop / (1 + loop)))
    below = np.nonzero(magnitude < -3)[0]
    quarter = np.interp(25e6, freq, magnitude)
    return freq[below[0]] / 1e6, magnitude.max(), quarter


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--c2", type=float, nargs="+", default=[3.2])
    arguments = parser.parse_args()

    # The only free parameter is a first-order lag from vctrl to the ring's
    # frequency, fitted to the tt overshoot. It stands in for the V-to-I's
    # nodes and for whatever else the model lacks.
    tt = CORNERS["tt"]
    survive = residue(tt["z"], 3.2)
    low, high = 0.01, 30.0
    for _ in range(30):
        lag_ns = (low + high) / 2
        lags = step_response(slope_at_lock(tt), tt["kvco"], survive, 3.2, lag_ns, tt["tau"])
        low, high = (lag_ns, high) if figures(lags)[0] < tt["overshoot"] else (low, lag_ns)
    print(f"V-to-I lag fitted to {tt['overshoot']} % at tt: {lag_ns:.2f} ns")

    for c2 in arguments.c2:
        for name, corner in CORNERS.items():
            survive = residue(corner["z"], 3.2)
            kpd = slope_at_lock(corner)
            lags = step_response(kpd, corner["kvco"], survive, c2, lag_ns, corner["tau"])
            peak, settle = figures(lags)
            bw, peaking, quarter = bandwidth_mhz(kpd, corner["kvco"], survive, c2, lag_ns)
            pole = 1 - C1 / (C1 + c2) * (1 - survive)
            print(f"C2 {c2:.2f} pF {name}: z {pole:.3f} ({-math.log(pole) / (2 * math.pi * PERIOD) * 1e3:.2f} MHz),"
                  f" overshoot {peak:.1f} % (measured {corner['overshoot']} % at 3.2 pF),"
                  f" settle {settle:.0f} ns, ringing {ringing_mhz(lags):.1f} MHz,"
                  f" bandwidth {bw:.2f} MHz, peaking {peaking:.2f} dB, closed loop at fREF/4 {quarter:.1f} dB")


if __name__ == "__main__":
    main()
