#!/usr/bin/env python3
"""Types out the macro and power benches: stimulus sources and the read-back checks."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS = 32
BITS = 8

# reset from a slow tester clock, so RESTORE holds the operating switch's whole ramp
RESET_PERIOD_NS = 2000.0
RESET_CYCLES = 3
INTERVAL_LOG2 = 4
RESTORE_CYCLES = 2 ** INTERVAL_LOG2 + 4

# normal operation at 20 MHz
PERIOD_NS = 50.0
IDLE_CYCLES = 2
EDGE_NS = 0.1


def checkerboard(address, inverse=False):
    row, column = address >> 1, address & 1
    value = 0xFF if (row + column) % 2 else 0x00
    return value ^ 0xFF if inverse else value


def unique(address):
    return ((~address & 0x7) << 5) | address


def operations_macro():
    """(write, address, data, pass name) for every cycle."""
    passes = [("checkerboard", lambda a: checkerboard(a)), ("inverse", lambda a: checkerboard(a, True)), ("unique", unique)]
    cycles = []
    for name, pattern in passes:
        cycles += [(True, address, pattern(address), name) for address in range(WORDS)]
        cycles += [(False, address, pattern(address), name) for address in range(WORDS)]
    return cycles


def operations_power():
    cycles = []
    for index in range(32):
        address = (index * 13) % WORDS
        if index % 2 == 0:
            cycles.append((True, address, unique(address) ^ (0x55 if index % 4 else 0xAA), "power"))
        else:
            cycles.append((False, (address + WORDS - 13) % WORDS, 0, "power"))
    return cycles


class Waves:
    """Piecewise-linear pin waveforms with 100 ps edges."""

    def __init__(self, names):
        self.points = {name: [(0.0, 0)] for name in names}

    def set(self, name, time_ns, level):
        points = self.points[name]
        if points[-1][1] != level:
            points.append((time_ns, points[-1][1]))
            points.append((time_ns + EDGE_NS, level))

    def source(self, name):
        text = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in self.points[name])
        return f"v{name} {name}_drive 0 pwl({text})"


def stimulus(cycles):
    """Pin waveforms, the start of normal mode, and each cycle's rising edge."""
    pins = ["clk", "rst_n", "we"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(BITS)]
    waves = Waves(pins)
    time = 0.0

    # reset, then RESTORE
    for cycle in range(RESET_CYCLES + RESTORE_CYCLES):
        if cycle == RESET_CYCLES:
            waves.set("rst_n", time + RESET_PERIOD_NS / 4, 1)
        waves.set("clk", time + RESET_PERIOD_NS / 2, 1)
        waves.set("clk", time + RESET_PERIOD_NS, 0)
        time += RESET_PERIOD_NS

    normal_start = time
    edges = []
    for index in range(IDLE_CYCLES + len(cycles)):
        if index >= IDLE_CYCLES:
            write, address, data, _ = cycles[index - IDLE_CYCLES]
            setup = time + PERIOD_NS / 2
            waves.set("we", setup, int(write))
            for bit in range(5):
                waves.set(f"addr{bit}", setup, (address >> bit) & 1)
            for bit in range(BITS):
                waves.set(f"din{bit}", setup, (data >> bit) & 1 if write else 0)
            edges.append(time + PERIOD_NS)
        waves.set("clk", time + PERIOD_NS, 1)
        waves.set("clk", time + 1.5 * PERIOD_NS, 0)
        time += PERIOD_NS
    return waves, pins, normal_start, edges, time + PERIOD_NS


SEQUENCER_OUTPUTS = ["op_on", "stress_on", "discharge_on", "wl_off", "stress_busy", "stress_done", "ctl_clk_en", "clear"]


def sequencer_logic(inputs):
    """The stress sequencer's gate netlist as logic, for the normal-mode benches.

    inputs are the bench's nodes for the sequencer's 17 inputs, in port order. Its
    outputs come out on nodes named as the sequencer's ports, at vdd through ideal
    bridges with 100 ps edges. The stress bench runs the same netlist as transistors.
    """
    digital_in = [f"sequencer_in{index}" for index in range(len(inputs))]
    digital_out = [f"sequencer_out{index}" for index in range(len(SEQUENCER_OUTPUTS))]
    return [
        "* stress sequencer: its gate netlist run as logic by Icarus through d_cosim",
        '.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]',
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "asequencer_in [" + " ".join(inputs) + "] [" + " ".join(digital_in) + "] to_logic",
        "asequencer [" + " ".join(digital_in) + "] [" + " ".join(digital_out) + "] sequencer_logic",
        "asequencer_out [" + " ".join(digital_out) + "] [" + " ".join(SEQUENCER_OUTPUTS) + "] to_analog",
    ]


def core_instance(inputs, stress_node="vstress"):
    """halbit with its sequencer as logic: halbit_core and the d_cosim sequencer."""
    return [
        "xdut clk addr0 addr1 addr2 addr3 addr4 " + " ".join(f"din{i}" for i in range(BITS)) + " we",
        "+ " + " ".join(f"dout{i}" for i in range(BITS)) + " op_on stress_on discharge_on wl_off ctl_clk_en clear",
        f"+ vdda vdd {stress_node} 0 halbit_core",
        "",
        *sequencer_logic(inputs),
    ]


def circuit(waves, pins, logic=False):
    lines = ["* pins, driven through 1 kohm"]
    for name in pins:
        lines.append(waves.source(name))
        lines.append(f"r{name} {name}_drive {name} 1k")
    lines += [
        "",
        "* stress pins held at their idle levels",
        "vstress_en stress_en 0 0",
        "vcounts_high count_high 0 {vdd}",
        "",
        "* supplies",
        "vvdd vdd 0 {vdd}",
        "vvstress vstress 0 {vstress}",
        "",
    ]
    if logic:
        inputs = ["clk", "rst_n", "stress_en", "0", "0", "0", "0"] + [f"{{interval_{bit}}}" for bit in range(5)] + ["0"] * 5
        lines += core_instance(inputs)
    else:
        lines += [
            "xdut clk addr0 addr1 addr2 addr3 addr4 " + " ".join(f"din{i}" for i in range(BITS)) + " we",
            "+ " + " ".join(f"dout{i}" for i in range(BITS)) + " rst_n stress_en 0 0 0 0",
            f"+ {' '.join(f'{{interval_{bit}}}' for bit in range(5))} 0 0 0 0 0",
            "+ stress_busy stress_done vdda vdd vstress 0 halbit",
        ]
    lines += ["", "* each output loaded by an hd input"]
    for bit in range(BITS):
        lines.append(f"xload{bit} dout{bit} 0 0 vdd vdd load{bit} sky130_fd_sc_hd__inv_1")
    return lines


def interval_nodes(lines):
    """interval_log2 pins tied high or low by the count this bench uses."""
    text = "\n".join(lines)
    for bit in range(5):
        text = text.replace(f"{{interval_{bit}}}", "count_high" if (INTERVAL_LOG2 >> bit) & 1 else "0")
    return text.split("\n")


def macro_deck():
    cycles = operations_macro()
    waves, pins, normal_start, edges, stop = stimulus(cycles)
    lines = [
        "halbit macro: checkerboard, inverse and address-unique data at 20 MHz",
        "* generated by scripts/make_benches.py, do not edit",
        "* The sequencer runs as logic here; the stress and power benches run its transistors.",
        ".include ../cells/halbit.spice",
        "* bypass skips devices whose terminals have not moved: a quarter off the run time",
        ".option klu bypass=1",
        "",
        *interval_nodes(circuit(waves, pins, logic=True)),
        "",
        ".control",
        "save v(vdd) v(clk) v(xdut.sae) v(vdda) " + " ".join(f"v(dout{bit})" for bit in range(BITS))
        + " " + " ".join(f"v(xdut.xslice{bit}.rbl) v(xdut.xslice{bit}.rblb)" for bit in range(BITS)),
        # PWL edges set breakpoints, so a 100 ns cap binds only in the slow reset part
        f"tran 1n {stop:.1f}n 0 100n",
        "meas tran vdd_level find v(vdd) at=10n",
        "let half = vdd_level / 2",
        *[f"let split{bit} = v(xdut.xslice{bit}.rbl) - v(xdut.xslice{bit}.rblb)" for bit in range(BITS)],
        "let bits_correct = 0",
        "let address_errors = 0",
        "let split_at_sae_mv = 1e6",
        "let read = 0",
    ]

    # one block a read: sample dout just before the next edge, and the split when sae rises
    for (write, address, data, name), edge in zip(cycles, edges):
        if write:
            continue
        lines.append(f"* read {name} word {address}")
        lines.append("let read = read + 1")
        lines.append("meas tran sae_time when v(xdut.sae)=$&half rise=$&read")
        for bit in range(BITS):
            lines.append(f"meas tran level find v(dout{bit}) at={edge + PERIOD_NS - 1:.3f}n")
            expected = (data >> bit) & 1
            good = "(level gt half)" if expected else "(level lt half)"
            counter = "address_errors = address_errors + 1 - " if name == "unique" else "bits_correct = bits_correct + "
            lines.append(f"let {counter}{good}")
            lines.append(f"meas tran split find split{bit} at=$&sae_time")
            lines += ["if abs(split) lt split_at_sae_mv / 1000", "let split_at_sae_mv = 1000 * abs(split)", "end"]

    lines += [
        f"meas tran vdda_normal find v(vdda) at={normal_start:.1f}n",
        "print bits_correct address_errors split_at_sae_mv vdda_normal",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_deck():
    cycles = operations_power()
    waves, pins, normal_start, edges, stop = stimulus(cycles)
    start, end = edges[0], edges[-1] + PERIOD_NS
    lines = [
        "halbit supply current: 32 cycles alternating write and read at 20 MHz",
        "* generated by scripts/make_benches.py, do not edit",
        ".include ../cells/halbit.spice",
        "* bypass skips devices whose terminals have not moved: a quarter off the run time",
        ".option klu bypass=1",
        "",
        *interval_nodes(circuit(waves, pins)),
        "",
        f".tran 1n {end:.1f}n 0 100n",
        f".meas tran charge_vdd integ i(vvdd) from={start:.1f}n to={end:.1f}n",
        f".meas tran charge_vstress integ i(vvstress) from={start:.1f}n to={end:.1f}n",
        f".meas tran supply_ua param='-(charge_vdd + charge_vstress) / {(end - start) * 1e-9:.6g} * 1e6'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "macro.sp").write_text(macro_deck())
    (ROOT / "benches" / "power.sp").write_text(power_deck())
