#!/usr/bin/env python3
"""Types out the macro and power benches: stimulus sources and the read-back checks."""

import os
import pathlib
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS = 32
BITS = 8

# reset from a slow tester clock, so RESTORE holds the operating switch's whole ramp
RESET_PERIOD_NS = 2000.0
RESET_CYCLES = 3
INTERVAL_LOG2 = 4
RESTORE_CYCLES = 2 ** INTERVAL_LOG2 + 4

# solver settings of the whole-macro benches
# Bypass skips devices whose terminals have not moved. Every tolerance stays at its default,
# because looser ones let the sense latch resolve a large split the wrong way (Design failures,
# Macro reads depend on the solver tolerance).
SOLVER_OPTIONS = ".option klu bypass=1"

# The benches that count read bits integrate with gear, because trapezoidal steps of 0.3 ns ring
# on the latch nodes and once flipped an output latch as it closed (Design failures, Output latch
# flipped as it closed).
READ_OPTIONS = SOLVER_OPTIONS + " method=gear"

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


PASSES = {"checkerboard": lambda a: checkerboard(a), "inverse": lambda a: checkerboard(a, True), "unique": unique}


def operations_macro(passes=("checkerboard", "inverse")):
    """(write, address, data, pass name) for every cycle: each pass writes all 32 words, then reads them."""
    cycles = []
    for name in passes:
        pattern = PASSES[name]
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
    """Piecewise-linear pin waveforms, with 100 ps edges unless told."""

    def __init__(self, names, edge_ns=EDGE_NS):
        self.points = {name: [(0.0, 0)] for name in names}
        self.edge_ns = edge_ns

    def set(self, name, time_ns, level):
        points = self.points[name]
        if points[-1][1] != level:
            points.append((time_ns, points[-1][1]))
            points.append((time_ns + self.edge_ns, level))

    def source(self, name):
        text = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in self.points[name])
        return f"v{name} {name}_drive 0 pwl({text})"


def slow_clocks(waves, time, period_ns, cycles, release_reset_at=None):
    """cycles clock periods from time; rst_n rises a quarter period into cycle release_reset_at, if given.

    Returns the end time."""
    for cycle in range(cycles):
        if cycle == release_reset_at:
            waves.set("rst_n", time + period_ns / 4, 1)
        waves.set("clk", time + period_ns / 2, 1)
        waves.set("clk", time + period_ns, 0)
        time += period_ns
    return time


def stimulus(cycles):
    """Pin waveforms, the start of normal mode, and each cycle's rising edge."""
    pins = ["clk", "rst_n", "we"] + [f"addr{i}" for i in range(5)] + [f"din{i}" for i in range(BITS)]
    waves = Waves(pins)
    time = 0.0

    # reset, then RESTORE
    time = slow_clocks(waves, time, RESET_PERIOD_NS, RESET_CYCLES + RESTORE_CYCLES, release_reset_at=RESET_CYCLES)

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


SEQUENCER_OUTPUTS = ["op_on", "stress_on", "discharge_on", "wl_off", "stress_busy", "stress_done", "ctl_clk_en", "bl_hold"]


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


def sequencer_replay(waves, inputs, stop_ns, held=None):
    """The stress sequencer's gate netlist run ahead in Icarus, replayed as sources.

    The sequencer reads pins only (clk, rst_n, stress_en and the counts), so running its
    synthesised netlist on the bench's own pin waveforms gives the outputs that a
    co-simulation would give, without an event-driven instance in the analog run (which
    cost the macro bench 20 s of CPU a 50 ns cycle). Each output switches through 100 ps
    at the time that Icarus reports, unit flop delays included.
    """
    return replay_lines(replay_outputs(waves, inputs, stop_ns, held))


def replay_outputs(waves, inputs, stop_ns, held=None):
    """Each sequencer output as (ns, level) corners of its replayed waveform, with the pins' edges."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    ports = ["clk", "rst_n", "stress_en"] + [f"repowers{i}" for i in range(4)] + [f"interval_log2_{i}" for i in range(5)] \
        + [f"discharge_log2_{i}" for i in range(5)]
    held = held or {}
    driven = {}
    for port, node in zip(ports, inputs):
        if node in held:
            driven[port] = f"1'b{held[node]}"
        elif node == "0":
            driven[port] = "1'b0"
        elif node == "count_high":
            driven[port] = "1'b1"
        elif node in waves.points:
            driven[port] = node
        else:
            raise ValueError(f"sequencer input {port} on {node}: neither a pin wave nor a constant")
    pins = [port for port in ports if driven[port] == port]
    events = sorted((time + waves.edge_ns / 2, name, level) for name in pins
                    for (time, level), (_, before) in zip(waves.points[name][1:], waves.points[name][:-1]) if level != before)
    body = [f"  reg {name} = 1'b{waves.points[name][0][1]};" for name in pins]
    body += [f"  wire {name};" for name in SEQUENCER_OUTPUTS]
    body.append("  sequencer_cosim dut(" + ", ".join(f".{port}({driven[port]})" for port in ports)
                + ", " + ", ".join(f".{name}({name})" for name in SEQUENCER_OUTPUTS) + ");")
    body.append("  initial begin")
    body.append('    $monitor("%0.4f ' + " ".join("%b" for _ in SEQUENCER_OUTPUTS) + '", $realtime, '
                + ", ".join(SEQUENCER_OUTPUTS) + ");")
    now = 0.0
    for time, name, level in events:
        body.append(f"    #{time - now:.4f} {name} = 1'b{level};")
        now = time
    if stop_ns <= now:
        raise ValueError(f"sequencer replay: the run stops at {stop_ns} ns, before the last pin edge at {now} ns")
    body.append(f"    #{stop_ns - now:.4f} $finish;")
    body += ["  end", "endmodule"]
    testbench = "`timescale 1ns / 1ps\nmodule replay;\n" + "\n".join(body) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "replay.v").write_text(testbench)
        subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "replay", "-o", str(folder / "replay.vvp"),
                        str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"), str(ROOT / "build" / "sequencer" / "sequencer.v"),
                        str(ROOT / "benches" / "sequencer_cosim.v"), str(folder / "replay.v")], check=True)
        run = subprocess.run(["vvp", "-n", str(folder / "replay.vvp")], check=True, capture_output=True, text=True)
    changes = []
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) != 1 + len(SEQUENCER_OUTPUTS) or not all(set(f) <= set("01xz") and len(f) == 1 for f in fields[1:]):
            if "$finish called at" in line or not line.strip():
                continue
            raise ValueError(f"sequencer replay: unread line {line!r}")
        changes.append((float(fields[0]), fields[1:]))
    if not changes:
        raise ValueError("sequencer replay: Icarus printed no outputs")
    sources = {name: [(0.0, None)] for name in SEQUENCER_OUTPUTS}
    for time, values in changes:
        for name, value in zip(SEQUENCER_OUTPUTS, values):
            if value not in "01":
                if time > 0.0:
                    raise ValueError(f"sequencer replay: {name} is {value} at {time} ns")
                continue
            level = int(value)
            points = sources[name]
            if points[-1][1] is None:
                points[-1] = (0.0, level)
            elif points[-1][1] != level:
                points.append((time, points[-1][1]))
                points.append((time + waves.edge_ns, level))
    return sources


def replay_lines(sources):
    lines = ["* stress sequencer: its gate netlist run ahead in Icarus on these pin waveforms",
             "* (scripts/make_benches.py), and its outputs replayed here with 100 ps edges",
             "* Each output is driven through an hd buffer on the vdd node, as the sequencer's own",
             "* flops are, so an output stays at 0 while vdd is down."]
    for name in SEQUENCER_OUTPUTS:
        points = sources[name]
        if points[0][1] is None:
            raise ValueError(f"sequencer replay: {name} never known")
        text = " ".join(f"{time:.3f}n {{vdd*{level}}}" for time, level in points)
        lines.append(f"vseq_{name} {name}_replay 0 pwl({text})")
        lines.append(f"xseq_{name} {name}_replay 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines


def core_instance(inputs, stress_node="vstress", sequencer=True):
    """halbit_core, with the d_cosim sequencer unless the bench replays it."""
    return [
        "xdut clk addr0 addr1 addr2 addr3 addr4 " + " ".join(f"din{i}" for i in range(BITS)) + " we",
        "+ " + " ".join(f"dout{i}" for i in range(BITS)) + " op_on stress_on discharge_on wl_off ctl_clk_en bl_hold",
        f"+ stress_en vdda vdd {stress_node} 0 halbit_core",
        "",
        *(sequencer_logic(inputs) if sequencer else []),
    ]


def circuit(waves, pins, logic=False, stop_ns=None):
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
        lines += core_instance(inputs, sequencer=False)
        lines += sequencer_replay(waves, interval_nodes(inputs), stop_ns, held={"stress_en": 0})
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


def macro_deck(passes=("checkerboard", "inverse")):
    """The whole macro from reset: each pass writes every word and reads it back at 20 MHz.

    The checkerboard and inverse passes count bits_correct; the address-unique pass, whose
    data differ in every word, counts address_errors (row aliasing and lane swaps).
    """
    cycles = operations_macro(passes)
    waves, pins, normal_start, edges, stop = stimulus(cycles)
    lines = [
        f"halbit macro: {', '.join(passes)} data at 20 MHz",
        "* generated by scripts/make_benches.py, do not edit",
        "* The sequencer's gate netlist runs ahead as logic; the stress bench runs its transistors.",
        ".include ../cells/halbit.spice",
        READ_OPTIONS,
        "",
        *interval_nodes(circuit(waves, pins, logic=True, stop_ns=stop)),
        "",
        ".control",
        "save v(vdd) v(clk) v(xdut.sae) v(vdda) v(wl_off) " + " ".join(f"v(dout{bit})" for bit in range(BITS))
        + " " + " ".join(f"v(xdut.xslice{bit}.rbl) v(xdut.xslice{bit}.rblb)" for bit in range(BITS)),
        # PWL edges set breakpoints, so a 100 ns cap binds only in the slow reset part
        f"tran 1n {stop:.1f}n 0 100n",
        "meas tran vdd_level find v(vdd) at=10n",
        "let half = vdd_level / 2",
        *[f"let split{bit} = v(xdut.xslice{bit}.rbl) - v(xdut.xslice{bit}.rblb)" for bit in range(BITS)],
        "let bits_correct = 0",
        "let address_errors = 0",
        "let split_at_sae_mv = 1e6",
        "let clk_to_dout_ns = 0",
    ]

    # one block a read: sample dout just before the next edge, and the split when sae rises
    previous = None
    for (write, address, data, name), edge in zip(cycles, edges):
        if write:
            previous = None
            continue
        lines.append(f"* read {name} word {address}")
        # sae also pulses on the restore and idle cycles, so the search starts at this edge
        lines.append(f"meas tran sae_time when v(xdut.sae)=$&half rise=1 td={edge:.3f}n")
        for bit in range(BITS):
            lines.append(f"meas tran level find v(dout{bit}) at={edge + PERIOD_NS - 1:.3f}n")
            expected = (data >> bit) & 1
            good = "(level gt half)" if expected else "(level lt half)"
            counter = "address_errors = address_errors + 1 - " if name == "unique" else "bits_correct = bits_correct + "
            lines.append(f"let {counter}{good}")
            lines.append(f"meas tran split find split{bit} at=$&sae_time")
            lines += ["if abs(split) lt split_at_sae_mv / 1000", "let split_at_sae_mv = 1000 * abs(split)", "end"]
            # a crossing that is never found keeps the 1 s guess, which shows as about 1e9 ns
            if previous is not None and (previous >> bit) & 1 != expected:
                lines.append("let dout_time = 1")
                lines.append(f"meas tran dout_time when v(dout{bit})=$&half cross=1 td={edge:.3f}n")
                lines += [f"if (dout_time - {edge:.3f}e-9) * 1e9 gt clk_to_dout_ns",
                          f"let clk_to_dout_ns = (dout_time - {edge:.3f}e-9) * 1e9", "end"]
        previous = data

    lines += [
        f"meas tran vdda_normal find v(vdda) at={normal_start:.1f}n",
        "meas tran restore_end when v(wl_off)=$&half fall=1",
        "let ready = 0.99 * vdd_level",
        "meas tran vdda_ready when v(vdda)=$&ready rise=1",
        "let restore_margin_us = (restore_end - vdda_ready) * 1e6",
        "print " + ("address_errors" if "unique" in passes else "bits_correct")
        + " split_at_sae_mv clk_to_dout_ns vdda_normal restore_margin_us",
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
        SOLVER_OPTIONS,
        "",
        *interval_nodes(circuit(waves, pins, logic=True, stop_ns=stop)),
        "",
        ".save i(vvdd) i(vvstress)",
        f".tran 1n {end:.1f}n 0 100n",
        f".meas tran charge_vdd integ i(vvdd) from={start:.1f}n to={end:.1f}n",
        f".meas tran charge_vstress integ i(vvstress) from={start:.1f}n to={end:.1f}n",
        f".meas tran supply_ua param='-(charge_vdd + charge_vstress) / {(end - start) * 1e-9:.6g} * 1e6'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "macro.sp").write_text(macro_deck(("checkerboard", "inverse")))
    (ROOT / "benches" / "address.sp").write_text(macro_deck(("unique",)))
    (ROOT / "benches" / "power.sp").write_text(power_deck())
