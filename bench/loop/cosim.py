#!/usr/bin/env python3
"""The MASH 1-1 modulator in ngspice through d_cosim and Icarus."""

import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import ngspice  # noqa: E402
from measure.mash import bit_changes, change_delays, sequence_period, words_at  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata  # noqa: E402

SOURCES = [ROOT / "rtl" / "mash11_cosim.sv", ROOT / "rtl" / "mash11.sv"]
IMAGE = "mash11_cosim.vvp"
DEMO_DECK = ROOT / "bench" / "loop" / "mash_demo.sp"
MOD_BITS = ["mod3", "mod2", "mod1", "mod0"]

# XSPICE defaults to 1 ns per bridge and edge, which would move mod about
# 2.5 ns later than the logic itself, so every digital delay is set here.
BRIDGE_DELAY = 20e-12
MOD_EDGE = 50e-12
DRIVE_OHMS = 1000
RESET_RELEASE = 25e-9


def banner(n_int, frac, dither):
    """The line that the wrapper prints when Icarus has loaded it."""
    return f"mash11_cosim n_int={n_int} frac={frac} dither={int(bool(dither))}"


def compile_image(folder, n_int, frac, dither=False):
    """Build the Icarus image of the wrapper with its settings fixed."""
    if not 8 <= n_int <= 12:
        raise MeasureError(f"n_int {n_int} is outside 8 to 12")
    if not 0 <= frac <= 0xFFFF:
        raise MeasureError(f"frac {frac} does not fit 16 bits")
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not installed")
    image = pathlib.Path(folder).resolve() / IMAGE
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "mash11_cosim",
               "-P", f"mash11_cosim.N_INT={n_int}",
               "-P", f"mash11_cosim.FRAC={frac}",
               "-P", f"mash11_cosim.DITHER={int(bool(dither))}",
               "-o", str(image)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return image


def mash_lines(folder, n_int, frac, dither=False, release=RESET_RELEASE):
    """Deck lines that run the modulator from node ref and drive mod3 to mod0.

    rst_n is made here as a PWL node released at release seconds. Pass
    release=None when the deck drives rst_n itself.
    """
    compile_image(folder, n_int, frac, dither)
    delay = f"{BRIDGE_DELAY * 1e12:g}p"
    edge = f"{MOD_EDGE * 1e12:g}p"
    lines = [f"* MASH 1-1 in co-simulation, n_int {n_int}, frac {frac:#06x}, dither {int(bool(dither))}"]
    if release is not None:
        lines.append(f"vmash_rst rst_n 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {{vdd}})")
    lines += [
        "amash_in [ref rst_n] [mash_ref mash_rst_n] mash_adc",
        f".model mash_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        "amash [mash_ref mash_rst_n] [mash_mod3 mash_mod2 mash_mod1 mash_mod0] mash_core",
        # ngspice folds the deck to lower case, quoted paths too, so the image
        # is named relative to the run folder, where ngspice is started.
        f'.model mash_core d_cosim simulation="ivlng" sim_args=["{IMAGE}"] delay={delay}',
        "amash_out [mash_mod3 mash_mod2 mash_mod1 mash_mod0] [mod3_drv mod2_drv mod1_drv mod0_drv] mash_dac",
        f".model mash_dac dac_bridge out_low=0 out_high={{vdd}} t_rise={edge} t_fall={edge}",
    ]
    lines += [f"rmash_{bit} {bit}_drv {bit} {DRIVE_OHMS}" for bit in MOD_BITS]
    return lines


def check_log(log, n_int, frac, dither=False):
    """Raise unless the log shows that Icarus ran this wrapper, with these settings.

    ngspice only warns when the image is missing or its ports do not match.
    """
    for message in ("Unable to open input file", "mismatched XSPICE/co-simulator"):
        if message in log:
            raise MeasureError(f"d_cosim: {message}")
    if banner(n_int, frac, dither) not in log:
        raise MeasureError(f"the log lacks '{banner(n_int, frac, dither)}'")


def run_demo(folder, n_int=10, frac=0x4000, dither=False):
    """Run the demo deck and return its waveform columns."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = mash_lines(folder, n_int, frac, dither)
    (folder / "mash.spice").write_text("\n".join(lines) + "\n")
    return rerun_demo(folder, n_int, frac, dither)


def rerun_demo(folder, n_int, frac, dither=False):
    """Run the demo deck on the image and lines already in folder."""
    folder = pathlib.Path(folder)
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not installed")
    # A missing image makes d_cosim wait for ever, so look before running.
    if not (folder / IMAGE).is_file():
        raise MeasureError(f"{folder / IMAGE} is missing")
    (folder / "mash_demo.txt").unlink(missing_ok=True)
    log = ngspice.run(DEMO_DECK.read_text(), folder, "mash_demo", timeout_s=300)
    check_log(log, n_int, frac, dither)
    names = ["v(ref)", "v(rst_n)"] + [f"v({bit})" for bit in MOD_BITS]
    return load_wrdata(folder / "mash_demo.txt", names)


def summary(columns, vdd, settle=RESET_RELEASE + 30e-9):
    """Words at ref's rising edges, their period and mean, and the change delays."""
    time = columns["time"]
    rises = crossings(time, columns["v(ref)"], vdd / 2, "rise")
    falls = crossings(time, columns["v(ref)"], vdd / 2, "fall")
    bits = [f"v({bit})" for bit in MOD_BITS]
    words = words_at(columns, bits, rises, vdd)
    late = words[rises > settle]
    period = sequence_period(late, 16)
    changes = bit_changes(columns, bits, vdd)
    delays = change_delays(falls, changes[changes > RESET_RELEASE])
    return {
        "rises": rises,
        "words": words,
        "period": period,
        "mean": late[:period].mean(),
        "delays": delays,
    }


def main():
    folder = ngspice.run_folder()
    columns = run_demo(folder)
    result = summary(columns, 1.8)
    print("words at ref rising edges:", " ".join(str(word) for word in result["words"]))
    print(f"period = {result['period']}")
    print(f"mean = {result['mean']:.6g}")
    print(f"changes = {result['delays'].size}")
    print(f"delay_min_ps = {result['delays'].min() * 1e12:.4g}")
    print(f"delay_max_ps = {result['delays'].max() * 1e12:.4g}")


if __name__ == "__main__":
    ngspice.bench_main("co-simulation demo", main)
