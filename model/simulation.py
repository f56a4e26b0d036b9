"""cocotb side of a model run, set up by model.run through a settings file."""
import json
import os

import cocotb

from . import parameters
from .harness import Harness
from .loop import Loop


@cocotb.test()
async def loop_run(dut):
    with open(os.environ["WURTAP_MODEL_SETTINGS"]) as stream:
        settings = json.load(stream)
    loop = Loop(parameters.load(settings["params"]), settings["fclk"], settings["seed"])
    harness = Harness(dut, loop)
    await harness.start()

    if settings["start"] is None:
        locked = await harness.run_until(lambda record: record["locked"], settings["lock_limit"])
        if locked is not None:
            await harness.run(settings["cycles"])
    else:
        await harness.run(settings["cycles"])

    with open(settings["records"], "w") as stream:
        json.dump(harness.records, stream)
