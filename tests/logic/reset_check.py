"""Unknown outputs of pll_ctrl around reset"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("reg_rdata", "band", "div_sel", "cp_code", "en_c", "en_f", "preset", "psel", "acq4", "pd",
           "lock", "cal_fail")
RESET_CYCLES = 8
AFTER_CYCLES = 256
HALF_PS = 5000


def unknown_bits(dut):
    """Names of output bits that read x or z, as NAME[BIT] with bit 0 on the right."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        for position, bit in enumerate(reversed(text)):
            if bit not in "01":
                found.add(f"{name}[{position}]")
    return found


@cocotb.test()
async def reset_outputs(dut):
    """Hold rst_n low under a running clock, release it, and look for x or z on every output."""
    dut.rst_n.value = 0
    dut.clk.value = 0
    dut.fb4.value = 0
    dut.lc.value = 0
    dut.reg_we.value = 0
    dut.reg_wdata.value = 0
    dut.reg_addr.value = 0

    # Let a gate-level netlist's reset reach the outputs before the first sample
    # Its cell models give each flip-flop a delay of 1 ns, where the RTL clears at once.
    await Timer(int(os.environ.get("LOGIC_RESET_SETTLE_PS", "1")), unit="ps")
    unknown = unknown_bits(dut)
    samples = 1

    # Clock with reset held, then release it and sweep the read address
    for cycle in range(RESET_CYCLES + AFTER_CYCLES):
        await Timer(HALF_PS, unit="ps")
        dut.clk.value = 1
        await Timer(1, unit="ps")
        if cycle == RESET_CYCLES:
            dut.rst_n.value = 1
        dut.reg_addr.value = cycle % 8
        dut.fb4.value = (cycle // 3) % 2
        dut.lc.value = (cycle // 70) % 2
        await Timer(HALF_PS - 1, unit="ps")
        dut.clk.value = 0
        found = unknown_bits(dut)
        samples += 1
        if found - unknown:
            dut._log.error("cycle %d: unknown %s", cycle, sorted(found - unknown))
        unknown |= found

    dut._log.info("%d samples, %d unknown output bits", samples, len(unknown))
    path = os.environ.get("LOGIC_RESET_RESULTS")
    if path:
        Path(path).write_text(json.dumps({"samples": samples, "unknown": sorted(unknown)}) + "\n")
    assert not unknown, f"unknown output bits: {sorted(unknown)}"
