"""Drive the slice logic around the model plant"""

import json
import os

from cocotb.triggers import Timer

from . import LogicError

PINS = 16
UI_S = 390.625e-12
CYCLE_S = 16 * UI_S
QUARTER_PS = 1562

# Registers
CONTROL, STATUS, CCW, UI_CODES, START = 0x00, 0x01, 0x02, 0x03, 0x04
REPLICA_TIMEOUT, DESKEW_TIMEOUT, CHECK_TIME, HOPS = 0x05, 0x06, 0x07, 0x08
PIN, DCW, DELAY, ERRORS, ERROR_FLAGS, HOP_WORD = 0x09, 0x0A, 0x0B, 0x0C, 0x0D, 0x0E

# Captured word in which a hop lands, after reset
HOP_WORD_RESET = 2

# Control bits
TRAIN, TRACK, OVERRIDE, COUNT, STRENGTH, CLEAR = 1, 2, 4, 8, 16, 32

# Sequencer states and causes
RESET, REPLICA, DESKEW, ALIGN, CHECK, DONE, FAIL = range(7)
CAUSES = {0: "none", 1: "replica time-out", 2: "deskew time-out", 3: "deskew rail", 4: "reach",
          5: "PRBS errors"}
STATES = {RESET: "RESET", REPLICA: "REPLICA", DESKEW: "DESKEW", ALIGN: "ALIGN", CHECK: "CHECK",
          DONE: "DONE", FAIL: "FAIL"}


def ui_in_codes(plant, pin=0, ccw=32):
    """UI of the code table in codes, from the plant's sampling error over the code range."""
    # Wrap each step to a quarter UI, because the error is a mean over four phases that each wrap
    # at the UI, so it jumps by quarters where they straddle the wrap.
    quarter = UI_S / 4
    total = 0.0
    previous = plant.sampling_error_s(pin, ccw, 0)
    for code in range(1, 64):
        present = plant.sampling_error_s(pin, ccw, code)
        step = present - previous
        step -= quarter * round(step / quarter)
        total += step
        previous = present
    if total <= 0:
        raise LogicError(f"delay line does not rise with code ({total * 1e12:.1f} ps over 63 codes)")
    codes = round(UI_S / (total / 63))
    if not 8 <= codes <= 61:
        raise LogicError(f"UI of {codes} codes is outside the range the logic can hop")
    return codes


def hold_in_reset(dut):
    """Assert reset and drive every input of the logic low."""
    dut.rst_n.value = 0
    dut.clk.value = 0
    dut.q.value = 0
    dut.e.value = 0
    dut.early.value = 0
    dut.address.value = 0
    dut.write_data.value = 0
    dut.write_enable.value = 0


def spread_skews(seed, span=0.3):
    """Sixteen skews spread evenly within plus and minus span, in an order set by the seed."""
    import numpy as np
    skews = np.linspace(-span, span, PINS)
    np.random.default_rng(seed).shuffle(skews)
    return [float(value) for value in skews]


def record(result):
    """Append one case result to the bench's result file."""
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise LogicError("LOGIC_RESULTS is not set")
    with open(path, "a", encoding="utf-8") as handle:
        handle.write(json.dumps(result) + "\n")


class Bench:
    """One slice logic and one plant, stepped a 160 MHz cycle at a time."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycles = 0
        self.hop_word = HOP_WORD_RESET
        self.edge_override = None
        self.watch = None
        self.clk = dut.clk
        self.q = dut.q
        self.e = dut.e
        self.early = dut.early
        self.ccw = dut.ccw
        self.dcw = dut.dcw
        self.state = dut.state
        self.quarter = Timer(QUARTER_PS, unit="ps")
        self.half = Timer(2 * QUARTER_PS, unit="ps")

    async def reset(self):
        dut = self.dut
        hold_in_reset(dut)
        await self.half
        for _ in range(2):
            await self.clock()
        dut.rst_n.value = 1
        await self.clock()

    async def clock(self):
        """One cycle with the pin inputs held."""
        self.clk.value = 1
        await self.half
        self.clk.value = 0
        await self.half

    def codes(self):
        bits = int(self.dcw.value)
        return int(self.ccw.value), [(bits >> (6 * pin)) & 63 for pin in range(PINS)]

    async def cycle(self):
        """One cycle with the plant: codes out, early and both words in."""
        self.clk.value = 1
        await self.quarter
        ccw, dcws = self.codes()
        self.early.value = self.plant.early(ccw)
        words = self.plant.step(ccw, dcws)
        if self.edge_override is not None:
            words = self.edge_override(words)
        q_first = e_first = q_second = e_second = 0
        for pin, (qa, ea, qb, eb) in enumerate(words):
            q_first |= qa << (8 * pin)
            e_first |= ea << (2 * pin)
            q_second |= qb << (8 * pin)
            e_second |= eb << (2 * pin)
        self.q.value = q_first
        self.e.value = e_first
        await self.quarter
        self.clk.value = 0
        await self.quarter
        self.q.value = q_second
        self.e.value = e_second
        await self.quarter
        self.cycles += 1
        if self.watch is not None:
            self.watch(self, ccw, dcws)

    async def run(self, count):
        for _ in range(count):
            await self.cycle()

    async def write(self, address, value):
        self.dut.address.value = address
        self.dut.write_data.value = value
        self.dut.write_enable.value = 1
        await self.cycle()
        self.dut.write_enable.value = 0

    async def read(self, address):
        self.dut.address.value = address
        await self.cycle()
        await self.cycle()
        return int(self.dut.read_data.value)

    def status(self):
        return int(self.dut.state.value), int(self.dut.cause.value), int(self.dut.pin.value)

    async def error_flags(self):
        """Sticky PRBS7 error flags, one a pin."""
        flags = await self.read(ERROR_FLAGS)
        return [(flags >> pin) & 1 for pin in range(PINS)]

    async def pin_register(self, pin, address):
        """A register of one pin, read through the pin select."""
        await self.write(PIN, pin)
        return await self.read(address)

    def data_words(self):
        """Each pin's registered data word."""
        bits = int(self.dut.data.value)
        return [(bits >> (16 * pin)) & 0xFFFF for pin in range(PINS)]

    async def train(self, ui_codes, limit=6000, start_code=32, control=TRACK | COUNT, during=None,
                    hop_word=None):
        """Train from RESET until DONE or FAIL, and return (state, cause, pin, cycles)."""
        await self.write(UI_CODES, ui_codes)
        if hop_word is not None:
            await self.write(HOP_WORD, hop_word)
            self.hop_word = hop_word
        await self.write(START, (32 << 8) | start_code)
        await self.write(CONTROL, control)
        await self.write(CONTROL, control | TRAIN)
        start = self.cycles
        for _ in range(limit):
            await self.cycle()
            state = int(self.state.value)
            if during is not None:
                during(self, state)
            if state in (DONE, FAIL):
                break
        state, cause, pin = self.status()
        return state, cause, pin, self.cycles - start
