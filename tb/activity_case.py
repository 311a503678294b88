import os

import cocotb
from cocotb.triggers import FallingEdge

from logic_cases import LOCKED, LOCK_LIMIT_S, Bench, us

CORNER = "tt"
PPM = 200
DUMP_S = float(os.environ["ACTIVITY_DUMP_S"])


@cocotb.test()
async def locked_activity(dut):
    async with Bench(dut, "locked_activity", CORNER) as bench:
        await bench.start(ppm=PPM)
        locked, elapsed = await bench.lock(since=bench.reset_time)
        bench.figures["lock_us"] = us(elapsed)
        if not bench.check(locked, f"not LOCKED within {us(LOCK_LIMIT_S)} us"):
            return

        # Dumping starts at a word boundary after LOCKED and runs to the end of the simulation
        await FallingEdge(dut.clk500)
        dut.dump_on.value = 1
        start = bench.now()
        left = await bench.until(lambda: bench.locked != 1 or bench.state() != LOCKED, DUMP_S)
        bench.figures["dump_start_us"] = us(start - bench.reset_time)
        bench.figures["dump_us"] = us(bench.now() - start)
        bench.check(not left, "LOCKED was left while the activity was dumped")
