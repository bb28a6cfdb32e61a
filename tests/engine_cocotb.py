"""cocotb test of rtl/spot_sigma_char.sv against spotsigma/engine.py, run by tests/test_engine.py."""

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from spotsigma import engine

SIGNED = ("extreme", "start_low", "start_high", "end_low", "end_high")


def signed(value, width):
    value = int(value)
    return value - (1 << width) if value >> (width - 1) else value


async def run_engine(dut, bits, ramp_length, start_offset):
    dut.ramp_length.value = ramp_length
    dut.start_offset.value = start_offset
    dut.bit_in.value = 0
    dut.start.value = 0
    dut.rst_n.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0

    # one bit a cycle, changed away from the sampling edge
    for bit in bits:
        dut.bit_in.value = int(bit)
        await FallingEdge(dut.clk)
    for _ in range(4):
        await FallingEdge(dut.clk)


def engine_results(dut, width):
    results = {}
    for name in engine.PASSES:
        results[name] = {field: int(getattr(dut, f"{name}_{field}").value) for field in engine.RESULTS}
        for field in SIGNED:
            results[name][field] = signed(results[name][field], width)
    return results, int(dut.done.value), int(dut.failed.value)


@cocotb.test()
async def engine_matches_reference(dut):
    cases = json.loads(Path(os.environ["ENGINE_CASES"]).read_text())
    width = len(dut.ramp_length)
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ns").start())
    misses = []
    for case in cases:
        bits = np.load(case["bits"])
        await run_engine(dut, bits, case["ramp_length"], case["start_offset"])
        results, done, failed = engine_results(dut, width)
        expected = case["expected"]
        # a truncated stream leaves the falling results unfinished, so only the listed passes count
        compared = {name: results[name] for name in expected["results"]}
        if compared != expected["results"] or (done, failed) != (expected["done"], expected["failed"]):
            misses.append(f"{case['name']}: engine {results} done={done} failed={failed}, "
                          f"reference {expected}")
        dut._log.info("%s: done=%d failed=%d %s", case["name"], done, failed, results)
    assert not misses, "\n".join(misses)
