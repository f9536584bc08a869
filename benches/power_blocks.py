"""Supply current by block over the power frame: each block of the channel
gets its own ammeter from vdd in a copy of ermine_channel."""

import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

# The power frame runs from 1 us to 3.75 us; by 3.6 us every rank has held its
# copy. The frame average includes the first samples of copies that start from
# their power-up gate level, so the current at 3.6 us is printed beside it.
FRAME_START = 1e-6
FRAME_END = 3.75e-6
HELD = 3.6e-6


def cell_ports(cell):
    """Ports of a cell from its .subckt line in cells/."""
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError(f"no subckt {cell}")
    return match.group(1).split()


def metered_channel(text, ports_of):
    """ermine_channel with each instance's vdd port on its own 0 V source."""
    lines = text.replace("\n+", " ").splitlines()
    out = []
    blocks = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            instance, nodes, cell = fields[0], fields[1:-1], fields[-1]
            ports = ports_of(cell)
            if len(ports) != len(nodes):
                raise MeasureError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
            position = ports.index("vdd")
            if nodes[position] != "vdd":
                raise MeasureError(f"{instance}: vdd port not on vdd")
            nodes[position] = f"vdd_{instance}"
            out.append(" ".join([instance] + nodes + [cell]))
            out.append(f"vm{instance} vdd vdd_{instance} 0")
            blocks.append((instance, cell))
        elif fields and fields[0].lower() == ".ends":
            out.append(line)
        else:
            out.append(line)
    if not blocks:
        raise MeasureError("no instances in ermine_channel")
    return "\n".join(out) + "\n", blocks


def average(time, values, start, stop):
    """Mean over [start, stop] by the trapezoid rule on the simulator's points."""
    if not time or time[0] > start or time[-1] < stop:
        raise MeasureError("run does not cover the averaging window")
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 <= start or t0 >= stop or t1 == t0:
            continue
        v0, v1 = values[index - 1], values[index]
        left, right = max(t0, start), min(t1, stop)
        a = v0 + (v1 - v0) * (left - t0) / (t1 - t0)
        b = v0 + (v1 - v0) * (right - t0) / (t1 - t0)
        total += 0.5 * (a + b) * (right - left)
    return total / (stop - start)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "power_blocks")
    os.makedirs(run_dir, exist_ok=True)

    channel, blocks = metered_channel(model_bench.read_text(os.path.join(ROOT, "cells", "ermine_channel.spice")),
                                      cell_ports)
    metered = os.path.join(run_dir, "ermine_channel_metered.spice")
    with open(metered, "w") as handle:
        handle.write(channel)

    deck = model_bench.compose(os.path.join(ROOT, "benches", "power.sp"), run_dir, "power",
                               also_dropped={"ermine_channel.spice"})
    text = model_bench.read_text(deck)
    vectors = " ".join(f"v.xch.vm{instance}#branch" for instance, _ in blocks)
    text = re.sub(r"^tran .*$", lambda match: f"save {vectors}\n" + match.group(0)
                  + f"\nwrdata power_blocks.txt vdd#branch {vectors}", text, count=1, flags=re.MULTILINE)
    text = re.sub(r"^\.control", f".include {metered}\n.control\nset wr_singlescale\nset wr_vecnames",
                  text, count=1, flags=re.MULTILINE)
    with open(deck, "w") as handle:
        handle.write(text)
    model_bench.run_deck(deck, run_dir, "power")

    table = model_bench.measure.read_table(os.path.join(run_dir, "power_blocks.txt"))
    time = model_bench.measure.column(table, "time")
    supply = model_bench.measure.column(table, "vdd#branch")
    total = -average(time, supply, FRAME_START, FRAME_END) * 1e6
    total_held = -model_bench.measure.value_at(time, supply, HELD) * 1e6
    metered_sum = 0.0
    metered_held = 0.0
    for instance, cell in blocks:
        values = model_bench.measure.column(table, f"v.xch.vm{instance}#branch")
        current = average(time, values, FRAME_START, FRAME_END) * 1e6
        held = model_bench.measure.value_at(time, values, HELD) * 1e6
        metered_sum += current
        metered_held += held
        print(f"{cell}_ua = {current:.2f}")
        print(f"{cell}_held_ua = {held:.2f}")
    print(f"outside_channel_ua = {total - metered_sum:.2f}")
    print(f"outside_channel_held_ua = {total_held - metered_held:.2f}")
    print(f"supply_ua = {total:.2f}")
    print(f"supply_held_ua = {total_held:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power by block failed: {error}", file=sys.stderr)
        sys.exit(1)
