"""One training run on the plant for the transistor lane"""

import os

import cocotb

from model.corner import load
from model.plant import Slice

from .harness import CAUSES, DONE, STATES, Bench, record, spread_skews, ui_in_codes


@cocotb.test()
async def train_once(dut):
    pin = int(os.environ["LOGIC_PIN"])
    skews = spread_skews(1)
    skews[pin] = float(os.environ["LOGIC_SKEW_UI"])
    plant = Slice(load(os.environ["LOGIC_PARAMS"]), skews, seed=1, start_state=0,
                  route=os.environ["LOGIC_ROUTE"], strength=os.environ["LOGIC_STRENGTH"],
                  handover=os.environ["LOGIC_HANDOVER"])
    bench = Bench(dut, plant)
    await bench.reset()
    ui_codes = ui_in_codes(plant)
    state, cause, failed_pin, cycles = await bench.train(ui_codes)
    ccw, dcws = bench.codes()
    cocotb.log.info(f"training ended in {STATES.get(state, state)} after {cycles} cycles, cause "
                    f"{CAUSES.get(cause, cause)} pin {failed_pin}, UI {ui_codes} codes, CCW {ccw}, "
                    f"DCW {dcws}")
    record({"name": "train_once", "state_done": int(state == DONE), "ccw": ccw, "dcw": dcws[pin],
            "train_cycles": cycles})
