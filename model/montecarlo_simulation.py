"""cocotb side of the Monte Carlo: one simulation, the logic reset before each sample."""
import json
import os

import cocotb

from . import figures, parameters
from .harness import Harness
from .loop import Loop
from .montecarlo import sample_figures, with_offsets


@cocotb.test()
async def montecarlo_run(dut):
    with open(os.environ["WURTAP_MONTECARLO_SETTINGS"]) as stream:
        settings = json.load(stream)
    nominal = parameters.load(settings["params"])
    fclk = settings["fclk"]
    period_ps = 1e12 / fclk
    harness = None
    results = []

    for sample in settings["samples"]:
        loop = Loop(with_offsets(nominal, fclk, sample["offset_ps"]), fclk, sample["seed"])
        if harness is None:
            harness = Harness(dut, loop)
            await harness.start()
        else:
            harness.loop = loop
            await harness.reset()

        locked = await harness.run_until(lambda record: record["locked"], settings["lock_limit"])
        if locked is not None:
            await harness.run(settings["dither_clocks"])
        records = [{name: record[name] for name in figures.FIELDS} for record in harness.records]
        results.append({"sample": sample["sample"], "seed": sample["seed"], "clocks": len(records),
                        **sample_figures(records, period_ps)})

    with open(settings["results"], "w") as stream:
        json.dump(results, stream)
