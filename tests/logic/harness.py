"""Closed-loop testbench around pll_ctrl and the sampled loop model"""

import functools
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from edges import divide_of, edge_times_ps, fb4_edges
from model.loop import SampledLoop

PERIOD_PS = 10_000
HALF_PS = PERIOD_PS // 2
STATUS = 2

# Sequencer states as the status register reads them
OFF, SETTLE, SEARCH, GAIN, ACQUIRE, LOCKED, REACQUIRE, FAILED = range(8)
STATE_NAMES = ("OFF", "SETTLE", "SEARCH", "GAIN", "ACQUIRE", "LOCKED", "REACQUIRE", "FAILED")
PRESET_STATES = (SETTLE, SEARCH, GAIN, FAILED)
PUMP_STATES = (ACQUIRE, LOCKED, REACQUIRE)

OUTPUTS = ("band", "div_sel", "cp_code", "en_c", "en_f", "preset", "psel", "acq4", "pd", "lock", "cal_fail")


class UnknownOutput(RuntimeError):
    pass


class Checks:
    """Failed and passed checks of one case."""

    def __init__(self, name, log):
        self.name, self.log = name, log
        self.passed = 0
        self.failed = []

    def check(self, condition, message):
        if condition:
            self.passed += 1
            self.log.info("pass: %s", message)
        else:
            self.failed.append(message)
            self.log.error("FAIL: %s", message)
        return bool(condition)


def record(checks, crashed):
    """Append a case's result to the file that the logic bench reads."""
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        return
    entry = {"case": checks.name, "passed": checks.passed, "failed": len(checks.failed),
             "messages": checks.failed, "crashed": crashed}
    with Path(path).open("a") as handle:
        handle.write(json.dumps(entry) + "\n")


def case(function):
    """A cocotb test that counts its own checks and fails if any failed."""
    @functools.wraps(function)
    async def run(dut):
        checks = Checks(function.__name__, dut._log)
        crashed = None
        try:
            await function(dut, checks)
        except Exception as error:
            crashed = repr(error)
            checks.check(False, f"case ran to its end ({crashed})")
            raise
        finally:
            record(checks, crashed)
        assert not checks.failed, f"{len(checks.failed)} failed checks"
    return cocotb.test()(run)


def value_of(signal):
    """Integer value of a signal, or None if any bit is x or z."""
    value = signal.value
    text = str(value).lower()
    if "x" in text or "z" in text:
        return None
    return int(text, 2)


class Bench:
    """Drives the reference clock, steps the model once a cycle and feeds fb4 and lc back."""

    def __init__(self, dut, params, checks):
        self.dut, self.checks = dut, checks
        self.loop = SampledLoop(params)
        self.phase = self.loop.fb4_phase
        self.cycle_index = 0
        self.outputs = {}
        self.last = None
        self.status = None
        self.state = None
        self.transitions = []
        self.address = STATUS
        self.write_data = None
        self.data = None
        self.quiet = 0
        self.violations = {}
        self.reset_low = True
        self.jump_s = 0.0
        self.jump_cycles = 0
        self.acq4_pumping = set()
        self.pumping_before = False

    # Clocking

    async def cycle(self):
        """One reference cycle, from a rising clock edge to the next."""
        dut = self.dut
        dut.clk.value = 1
        await Timer(1, unit="ps")
        self._sample()

        # Apply this cycle's inputs
        dut.rst_n.value = 0 if self.reset_low else 1
        dut.reg_addr.value = self.address
        if self.write_data is None:
            dut.reg_we.value = 0
            dut.reg_wdata.value = 0
            self.quiet += 1
        else:
            dut.reg_we.value = 1
            dut.reg_wdata.value = self.write_data
            self.write_data = None
            self.quiet = 0

        # Step the model with the sampled controls
        # A recorded set carries only the bands that search asked for, and the logic holds band 0
        # from reset until its search starts, when the ring is not counted. The nearest tuned band
        # stands in for it there, and an untuned band anywhere else stops the case.
        outputs = self.outputs
        band = outputs["band"]
        if band not in self.loop.curves and self.state in (None, OFF, SETTLE):
            band = min(self.loop.curves, key=lambda tuned: abs(tuned - band))
        self.loop.set_controls(band, divide_of(outputs["div_sel"]), outputs["cp_code"],
                               bool(outputs["en_c"]), bool(outputs["en_f"]), bool(outputs["preset"]),
                               outputs["psel"], pd=bool(outputs["pd"]), acq4=bool(outputs["acq4"]))
        if self.jump_cycles:
            self.loop.phase_step(self.jump_s)
            self.jump_cycles -= 1
        result = self.loop.step()
        self.last = result
        dut.lc.value = int(result.lc)
        edges = edge_times_ps(fb4_edges(self.phase, result.fb4_phase), PERIOD_PS)
        self.phase = result.fb4_phase

        # Play the fb4 edges and the falling clock edge in time order
        events = sorted([(time, "fb4", level) for time, level in edges] + [(HALF_PS, "clk", 0)])
        now = 1
        for time, name, level in events:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if name == "clk":
                dut.clk.value = 0
                self.data = value_of(dut.reg_rdata)
                if self.address == STATUS:
                    self._status(self.data)
            else:
                dut.fb4.value = level
        await Timer(PERIOD_PS - now, unit="ps")
        self.cycle_index += 1
        return result

    def _sample(self):
        outputs = {}
        for name in OUTPUTS:
            outputs[name] = value_of(getattr(self.dut, name))
            if outputs[name] is None:
                raise UnknownOutput(f"{name} is unknown at cycle {self.cycle_index}")
        self.outputs = outputs

    def _status(self, data):
        if data is None:
            raise UnknownOutput(f"reg_rdata is unknown at cycle {self.cycle_index}")
        self.status = data
        state = (data >> 2) & 7
        if state != self.state:
            self.transitions.append((self.cycle_index, state))
        self.state = state
        if not self.reset_low and self.quiet > 2:
            self._invariants(state)

    def _invariants(self, state):
        """Outputs against the state that the status register shows in the same cycle."""
        outputs = self.outputs
        rules = [
            ("pd low out of reset", outputs["pd"] == (1 if state == OFF else 0)),
            ("psel 0 to 2", outputs["psel"] in (0, 1, 2)),
            ("lock only in LOCKED", outputs["lock"] == (1 if state == LOCKED else 0)),
            ("cal_fail only in FAILED", outputs["cal_fail"] == (1 if state == FAILED else 0)),
        ]
        if state in PRESET_STATES:
            rules += [("preset while searching or waiting", outputs["preset"] == 1),
                      ("pumps off while searching or waiting", outputs["en_c"] == 0 and outputs["en_f"] == 0),
                      ("divide by 8 while searching or waiting", outputs["div_sel"] == 2)]
        if state in (SETTLE, FAILED, ACQUIRE, LOCKED, REACQUIRE):
            rules.append(("psel 1 outside the gain windows", outputs["psel"] == 1))
        if state in PUMP_STATES:
            rules.append(("preset released with the pumps", outputs["preset"] == 0))
        rules.append(("status shows acq4", (self.status >> 5) & 1 == outputs["acq4"]))

        # Hold acq4 while the pumps run
        pumping = state in PUMP_STATES
        if pumping and self.pumping_before:
            rules.append(("acq4 held while the pumps run", outputs["acq4"] in self.acq4_pumping))
        if pumping and not self.pumping_before:
            self.acq4_pumping = set()
        if pumping:
            self.acq4_pumping.add(outputs["acq4"])
        self.pumping_before = pumping
        for name, holds in rules:
            if not holds and name not in self.violations:
                self.violations[name] = (self.cycle_index, STATE_NAMES[state], dict(outputs))

    def finish(self):
        """Turn invariant violations into failed checks, one for each rule broken."""
        for name, (cycle, state, outputs) in self.violations.items():
            self.checks.check(False, f"{name}: broken at cycle {cycle} in {state} with {outputs}")
        self.checks.check(not self.violations, "sequencing rules held on every cycle")

    # Sequences

    async def reset(self, cycles=4):
        dut = self.dut
        dut.clk.value = 0
        dut.fb4.value = 0
        dut.lc.value = 0
        dut.reg_we.value = 0
        dut.reg_wdata.value = 0
        dut.reg_addr.value = STATUS
        dut.rst_n.value = 0
        await Timer(HALF_PS, unit="ps")
        self.reset_low = True
        for _ in range(cycles):
            await self.cycle()
        self.reset_low = False

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, condition, limit):
        """Cycles until condition(bench) holds, or None after limit cycles."""
        for count in range(limit):
            await self.cycle()
            if condition(self):
                return count + 1
        return None

    async def write(self, address, data):
        self.address = address
        self.write_data = data
        await self.cycle()
        self.address = STATUS

    async def read(self, address):
        self.address = address
        await self.cycle()
        self.address = STATUS
        return self.data

    def jump(self, seconds, cycles):
        """Move the reference later by seconds in each of the next cycles."""
        self.jump_s, self.jump_cycles = seconds, cycles

    def states_since(self, cycle):
        """States entered at or after a cycle."""
        return [state for index, state in self.transitions if index >= cycle]

    @property
    def lock(self):
        return self.status is not None and bool(self.status & 1)

    @property
    def cal_fail(self):
        return self.status is not None and bool(self.status & 2)

    @property
    def band(self):
        return self.outputs.get("band")
