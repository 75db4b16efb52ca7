"""Hold-margin model of power-up-directed stress.

For each lobe k of the hold butterfly at supply V,

    SNM_k = SNM_k0(V) + sum_i s_ki(V) dVTH_i

where dVTH_i is the delvto draw of device i, with standard deviation sigma_i from the
kit's delvto expression at the device's size. SNM_k0 and s_ki come from butterflies of
the bitcell at the run's corner with mismatch off. A cell powers up in the state of its
larger hold lobe, and each stress step raises the |VTH| of its on pull-up and lowers that
of its off pull-up. The state is found again after each re-power-up.
"""

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from halbit import aging, kit, netlist, spice
from halbit.butterfly import Condition, Job, butterflies
from halbit.statistics import mean_minus_sigma

HOLD_SUPPLY = 0.6
SUPPLIES = np.round(np.arange(0.10, 0.8001, 0.025), 4)
DIFFERENCE = 0.010
DRAWS = 200_000
SEED = 2024


class ModelError(RuntimeError):
    pass


@dataclass
class StressModel:
    devices: list
    models: list
    sigma: np.ndarray
    delvto: np.ndarray
    pullup_q: int
    pullup_qb: int
    supplies: np.ndarray
    nominal: np.ndarray
    slopes: np.ndarray

    def lobes(self, draws, supply=HOLD_SUPPLY):
        """Hold lobes (q low, q high) in volts for draws of shape (cells, devices)."""
        draws = np.atleast_2d(np.asarray(draws, dtype=float))
        if draws.shape[1] != len(self.devices):
            raise ModelError(f"draws have {draws.shape[1]} devices, the cell has {len(self.devices)}")
        index = self._supply_index(supply)
        return self.nominal[index] + draws @ self.slopes[index].T

    def states(self, draws):
        """Power-up state of each cell: 1 where the q-high lobe is the larger, else -1."""
        lobes = self.lobes(draws, HOLD_SUPPLY)
        return np.where(lobes[:, 1] > lobes[:, 0], 1, -1)

    def age(self, draws, shift, step):
        """Draws after stress of the given total shift, applied in steps with a re-power-up before each."""
        steps = shift / step
        if step <= 0 or abs(steps - round(steps)) > 1e-9:
            raise ModelError(f"shift {shift} is not a whole number of {step} steps")
        aged = np.array(draws, dtype=float)
        for _ in range(int(round(steps))):
            states = self.states(aged)
            aged[:, self.pullup_q] += aging.delvto_change(self.models[self.pullup_q], step) * states
            aged[:, self.pullup_qb] += aging.delvto_change(self.models[self.pullup_qb], -step) * states
        return aged

    def balance(self, draws, shift=None):
        """Draws after each cell's pull-ups have moved, as stress moves them, to equal lobes at the hold supply.

        With shift given, no pull-up moves by more than shift. This is the most that any
        schedule of that total shift can give.
        """
        draws = np.atleast_2d(np.asarray(draws, dtype=float))
        direction = np.zeros(len(self.devices))
        direction[self.pullup_q] = aging.delvto_change(self.models[self.pullup_q], 1.0)
        direction[self.pullup_qb] = aging.delvto_change(self.models[self.pullup_qb], -1.0)
        lobes = self.lobes(draws, HOLD_SUPPLY)
        change = self.slopes[self._supply_index(HOLD_SUPPLY)] @ direction
        if change[0] == change[1]:
            raise ModelError("the pull-ups do not move the lobes apart, so the cell cannot be balanced")
        distance = (lobes[:, 1] - lobes[:, 0]) / (change[0] - change[1])
        if shift is not None:
            distance = np.clip(distance, -shift, shift)
        return draws + distance[:, None] * direction

    def hold_margin(self, draws, supply=HOLD_SUPPLY, k=3.0):
        return mean_minus_sigma(self.lobes(draws, supply).min(axis=1), k)

    def vmin(self, draws, k=6.0):
        """Lowest supply of the grid range at which mean - k sigma of the hold SNM stays at or above zero."""
        margins = np.array([self.hold_margin(draws, supply, k) for supply in self.supplies])
        if margins[-1] < 0:
            raise ModelError(f"mean-{k:g}sigma hold SNM is negative even at {self.supplies[-1]} V")
        failing = np.flatnonzero(margins < 0)
        if failing.size == 0:
            raise ModelError(f"mean-{k:g}sigma hold SNM is positive down to {self.supplies[0]} V, "
                             "the lowest supply of the grid at which the cell still holds both states")
        low = failing[-1]
        fraction = margins[low] / (margins[low] - margins[low + 1])
        return float(self.supplies[low] + fraction * (self.supplies[low + 1] - self.supplies[low]))

    def pfet_share(self, supply=HOLD_SUPPLY):
        """Share of the hold-lobe variance that comes from pFET draws, averaged over both lobes."""
        index = self._supply_index(supply)
        variance = (self.slopes[index] * self.sigma) ** 2
        pfets = np.array(["pfet" in model.lower() for model in self.models])
        return float(np.mean(variance[:, pfets].sum(axis=1) / variance.sum(axis=1)))

    def sample(self, count=DRAWS, seed=SEED):
        return np.random.default_rng(seed).standard_normal((count, len(self.devices))) * self.sigma

    def _supply_index(self, supply):
        matches = np.flatnonzero(np.isclose(self.supplies, supply, atol=1e-6))
        if matches.size != 1:
            raise ModelError(f"the model has no coefficients at {supply} V")
        return int(matches[0])


def build(cell, header, directory, supplies=SUPPLIES, name="model"):
    """Model coefficients from butterflies of the cell at the header's corner, mismatch off."""
    supplies = np.asarray(supplies, dtype=float)
    if not np.any(np.isclose(supplies, HOLD_SUPPLY)):
        raise ModelError(f"the supply grid must hold {HOLD_SUPPLY} V")
    header = kit.mismatch_off(header)
    devices = [device.name for device in cell.devices]
    models = [device.model for device in cell.devices]
    sigma = np.array([kit.mismatch_sigma(header, device.model, *device.size()) for device in cell.devices])

    drives_q, drives_qb = netlist.storage_halves(cell)
    pullup_q = _pullup(drives_q, cell)
    pullup_qb = _pullup(drives_qb, cell)

    jobs = []
    for supply in supplies:
        condition = Condition(f"hold_{supply:g}", float(supply), read=False)
        jobs.append(Job(condition))
        for device in devices:
            jobs.append(Job(condition, offset={device: DIFFERENCE}))
            jobs.append(Job(condition, offset={device: -DIFFERENCE}))
    results, delvto = butterflies(cell, header, directory, jobs, name=name, tolerant=True)

    per_supply = 1 + 2 * len(devices)
    nominal = np.zeros((len(supplies), 2))
    slopes = np.zeros((len(supplies), 2, len(devices)))
    for index in range(len(supplies)):
        group = results[index * per_supply:(index + 1) * per_supply]
        if any(result is None or result.snm <= 0 for result in group):
            nominal[index] = 0.0
            continue
        nominal[index] = (group[0].q_low, group[0].q_high)
        for position in range(len(devices)):
            up, down = group[1 + 2 * position], group[2 + 2 * position]
            slopes[index, 0, position] = (up.q_low - down.q_low) / (2 * DIFFERENCE)
            slopes[index, 1, position] = (up.q_high - down.q_high) / (2 * DIFFERENCE)

    # supplies at which the nominal cell, or one a step from it, has lost a state or has
    # a third one are left out of the grid
    closed = np.flatnonzero(np.any(nominal <= 0, axis=1))
    if closed.size:
        if supplies[closed[-1]] >= HOLD_SUPPLY - 1e-9:
            raise ModelError(f"the cell has a closed hold lobe or does not invert at {supplies[closed[-1]]} V")
        keep = slice(closed[-1] + 1, None)
        supplies, nominal, slopes = supplies[keep], nominal[keep], slopes[keep]
    return StressModel(devices=devices, models=models, sigma=sigma,
                       delvto=np.array([delvto[device] for device in devices]),
                       pullup_q=devices.index(pullup_q), pullup_qb=devices.index(pullup_qb),
                       supplies=supplies, nominal=nominal, slopes=slopes)


def _pullup(half, cell):
    pullups = [device.name for device in half if device.is_pfet]
    if len(pullups) != 1:
        raise ModelError(f"{cell.name}: expected one pFET in each half-cell, found {pullups}")
    return pullups[0]


def voltage(text):
    match = re.fullmatch(r"\s*([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*(mV|V|uV)?\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a voltage: {text!r} (for example 40mV)")
    scale = {"mV": 1e-3, "uV": 1e-6, "V": 1.0, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m halbit.stress", description=__doc__.splitlines()[0])
    parser.add_argument("--shift", type=voltage, required=True, help="total |VTH| shift, e.g. 40mV")
    parser.add_argument("--step", type=voltage, required=True, help="shift between re-power-ups, e.g. 20mV")
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args(argv)

    run = spice.run_from_environment("stress", ["bitcell"])
    if run.standalone:
        print("no sign-off environment: typical corner, 1.8 V, 27 C", file=sys.stderr)
    cell = netlist.read_subckt(run.netlist, "bitcell")
    model = build(cell, run.header, run.directory)

    before = model.sample(arguments.draws)
    after = model.age(before, arguments.shift, arguments.step)
    hold_before = model.hold_margin(before)
    hold_after = model.hold_margin(after)
    vmin_before = model.vmin(before)
    vmin_after = model.vmin(after)

    print(f"hold_snm_before_mv = {hold_before * 1e3:.2f}")
    print(f"hold_snm_after_mv = {hold_after * 1e3:.2f}")
    print(f"hold_snm_rise_pct = {(hold_after - hold_before) / hold_before * 100:.2f}")
    print(f"vmin6_before_mv = {vmin_before * 1e3:.1f}")
    print(f"vmin6_after_mv = {vmin_after * 1e3:.1f}")
    print(f"vmin6_drop_mv = {(vmin_before - vmin_after) * 1e3:.1f}")
    print(f"pfet_variance_share = {model.pfet_share():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, spice.SpiceError, netlist.NetlistError, kit.KitError, ValueError) as error:
        print(f"halbit.stress: {error}", file=sys.stderr)
        sys.exit(1)
