#!/usr/bin/env python3
"""Hold SNM rise of the stress model at one corner, built as the model bench builds it."""

import argparse
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from halbit import kit, netlist, stress  # noqa: E402

SHIFT = 0.040
REPOWERS = (1, 3, 7, 15)
SWEEP = np.round(np.arange(0.25, 0.6001, 0.05), 4)


def corner_header(name):
    limits = tomllib.loads((PROJECT / "signoff" / "halbit.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return kit.kit_header(corner["process"], temp=corner["temp"], vdd=corner["vdd"],
                                  vstress=corner["params"]["vstress"],
                                  res=corner.get("res", "nom"), cap=corner.get("cap", "nom"))
    raise SystemExit(f"no corner {name} in the limits")


def resized(cell, pulldown):
    """The cell with both pull-downs at width/length in um, junctions scaled as the drawn ones."""
    width, length = (float(part) for part in pulldown.split("/"))
    text = cell.text()
    for device in ("xpulldown_q", "xpulldown_qb"):
        line = next(line for line in text.splitlines() if line.split()[0].lower() == device)
        sizes = {"w": width, "l": length, "ad": width * 0.27, "as": width * 0.27,
                 "pd": 2 * (width + 0.27), "ps": 2 * (width + 0.27)}
        changed = line
        for key, value in sizes.items():
            changed = re.sub(rf"\b{key}=\S+", f"{key}={value:.6g}", changed)
        text = text.replace(line, changed)
    return netlist.read_subckt(text, cell.name)


def rise(before, after):
    return (after - before) / before * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--pulldown", help="pull-down width/length in um, e.g. 2.0/0.5")
    parser.add_argument("--draws", type=int, default=stress.DRAWS)
    arguments = parser.parse_args(argv)

    cell = netlist.read_subckt(PROJECT / "cells" / "bitcell.spice", "bitcell")
    if arguments.pulldown:
        cell = resized(cell, arguments.pulldown)
    with tempfile.TemporaryDirectory(prefix="hold_snm_rise_") as directory:
        model = stress.build(cell, corner_header(arguments.corner), Path(directory))

    before = model.sample(arguments.draws)
    hold_before = model.hold_margin(before)
    lobes = model.lobes(before)
    smaller = lobes.min(axis=1)
    print(f"corner = {arguments.corner}")
    print(f"pulldown = {arguments.pulldown or 'drawn'}")
    print(f"hold_snm_before_mv = {hold_before * 1e3:.2f}")
    print(f"hold_snm_mean_mv = {smaller.mean() * 1e3:.2f}")
    print(f"hold_snm_sigma_mv = {smaller.std(ddof=1) * 1e3:.2f}")
    print(f"lobe_difference_sigma_mv = {(lobes[:, 1] - lobes[:, 0]).std(ddof=1) * 1e3:.2f}")
    print(f"lobe_sum_sigma_mv = {(lobes[:, 1] + lobes[:, 0]).std(ddof=1) * 1e3:.2f}")
    print(f"pfet_variance_share = {model.pfet_share():.3f}")

    # every legal re-power-up count for the 40 mV shift
    for repowers in REPOWERS:
        step = SHIFT / (repowers + 1)
        after = model.hold_margin(model.age(before, SHIFT, step))
        print(f"rise_repowers_{repowers}_pct = {rise(hold_before, after):.2f}")

    # perfect balance, with and without the 40 mV bound
    for label, shift in (("balanced", None), ("balanced_40mv", SHIFT)):
        balanced = model.balance(before, shift)
        after = model.hold_margin(balanced)
        smaller = model.lobes(balanced).min(axis=1)
        print(f"{label}_mean_mv = {smaller.mean() * 1e3:.2f}")
        print(f"{label}_sigma_mv = {smaller.std(ddof=1) * 1e3:.2f}")
        print(f"{label}_snm_mv = {after * 1e3:.2f}")
        print(f"rise_{label}_pct = {rise(hold_before, after):.2f}")

    # gain against supply under the 20 mV schedule
    aged = model.age(before, SHIFT, SHIFT / 2)
    for supply in SWEEP:
        if not np.any(np.isclose(model.supplies, supply)):
            print(f"supply {supply} V is outside the model's grid", file=sys.stderr)
            continue
        old = model.hold_margin(before, supply)
        new = model.hold_margin(aged, supply)
        label = f"{supply * 1e3:.0f}mv"
        print(f"sweep_{label} = before {old * 1e3:.2f} after {new * 1e3:.2f} "
              f"gain {(new - old) * 1e3:.2f} mV rise {rise(old, new):.2f} %")

    print(f"vmin6_drop_mv = {(model.vmin(before) - model.vmin(aged)) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
