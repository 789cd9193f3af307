"""Supply meters for the power run: each block of the core through its own 0 V source."""

import numpy as np

from measure.loop import mean_over_periods
from measure.waveform import MeasureError

CORE = "synth_core"
SUPPLIES = ("vdda", "vddd")
BLOCKS = ("ring", "bias", "mmd", "vcocnt", "dline", "xorcomb", "nonov", "mssf", "outbuf", "refdcc", "rccal")
# the blocks must add up to the supply pins within this share
TOLERANCE = 0.01


def meter(block):
    return f"vmeter_{block}"


def logical_lines(text):
    """SPICE lines as groups, each a line and its '+' continuations."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def metered_netlist(text, core=CORE, blocks=BLOCKS, supplies=SUPPLIES):
    """The core netlist with every block instance fed through its own meter.

    Returns the new text and the blocks in the order of their instances. The
    supply pin of instance xring on vdda becomes net vdda_ring, and vmeter_ring
    runs from vdda to it, so its current is the block's own draw. Lines other
    than the instances are kept as they are.
    """
    groups = logical_lines(text)
    # every word of the file, so that no meter's net can join one already there
    nets = {word.lower() for group in groups for line in group for word in line.lstrip("+").split()}
    output = []
    metered = []
    inside = found = False
    for group in groups:
        words = " ".join(line.lstrip("+") for line in group).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == core:
            inside = found = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            group = [meter_instance(words, blocks, supplies, nets, metered, output)]
        output.extend(group)
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {core}")
    if inside:
        raise MeasureError(f"subcircuit {core} has no .ends")
    if not metered:
        raise MeasureError(f"subcircuit {core} holds no block instance")
    return "\n".join(output) + "\n", metered


def meter_instance(words, blocks, supplies, nets, metered, output):
    """The instance line with its supply pin moved onto a meter, whose source goes into output."""
    terms = [word for word in words if "=" not in word]
    if len(terms) < 3:
        raise MeasureError(f"instance {words[0]} has no pins")
    instance, pins, block = terms[0], terms[1:-1], terms[-1].lower()
    if block not in blocks:
        raise MeasureError(f"instance {instance} is of block {block}, which is not metered")
    if block in metered:
        raise MeasureError(f"block {block} is instantiated twice")
    supply = sorted({pin.lower() for pin in pins} & set(supplies))
    if not supply:
        raise MeasureError(f"instance {instance} ({block}) has no supply pin among {', '.join(supplies)}")
    if len(supply) > 1:
        raise MeasureError(f"instance {instance} ({block}) has two supply pins, {' and '.join(supply)}")
    supply = supply[0]
    local = f"{supply}_{block}"
    if local in nets:
        raise MeasureError(f"net {local} is already in the core")
    output.append(f"{meter(block)} {supply} {local} 0")
    metered.append(block)
    pins = [local if pin.lower() == supply else pin for pin in pins]
    params = [word for word in words if "=" in word]
    return " ".join([instance] + pins + [terms[-1]] + params)


def block_supplies(text):
    """The supply pin of each block in the core, from its meter."""
    metered, _ = metered_netlist(text)
    supplies = {}
    for line in metered.splitlines():
        words = line.split()
        if words and words[0].startswith("vmeter_"):
            supplies[words[0][len("vmeter_"):]] = words[1]
    return supplies


def meter_vectors(blocks, instance="xcore"):
    """ngspice's current vector of each block's meter, inside instance."""
    return {block: f"i(v.{instance}.{meter(block)})" for block in blocks}


def block_power_mw(columns, blocks, edges, periods, vdd, total_mw, instance="xcore", tolerance=TOLERANCE):
    """Each block's mean power (mW) over the last periods between edges.

    A meter's current is positive into its block. The sum must lie within
    tolerance of total_mw, the supply pins' own figure.
    """
    vectors = meter_vectors(blocks, instance)
    missing = [vector for vector in vectors.values() if vector not in columns]
    if missing:
        raise MeasureError(f"the run saved no {', '.join(missing)}")
    powers = {block: mean_over_periods(columns["time"], columns[vector], edges, periods) * vdd * 1e3
              for block, vector in vectors.items()}
    if not (np.isfinite(total_mw) and total_mw > 0):
        raise MeasureError(f"the supply's total of {total_mw} mW cannot be split")
    summed = sum(powers.values())
    if abs(summed - total_mw) > tolerance * total_mw:
        raise MeasureError(f"the blocks add up to {summed:.4f} mW against the supply's {total_mw:.4f} mW")
    return powers
