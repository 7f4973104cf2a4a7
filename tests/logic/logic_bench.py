"""Logic bench under cocotb: one case a run"""
import json
import os
import pathlib
import time
import traceback

import cocotb

import harness
from cases import CASES


@cocotb.test()
async def case(dut):
    name = os.environ["DOMSAW_CASE"]
    result = pathlib.Path(os.environ["DOMSAW_RESULT"])
    function, corner, options = CASES[name]
    dut._log.info(f"case {name} at the {corner} fit, options {options}")
    started = time.time()
    error = None
    try:
        await function(dut, corner, **options)
    except harness.Unknown as unknown:
        error = f"unknown output: {unknown}"
    except Exception:  # a crash of the case is a failure, written down with its trace
        error = traceback.format_exc()
    bench = harness.CURRENT[-1] if harness.CURRENT else None
    checks = bench.checks if bench else []
    if error:
        checks = checks + [{"name": "the case runs to its end", "ok": False, "detail": error.strip()}]
    result.write_text(json.dumps({"case": name, "corner": corner, "checks": checks,
                                  "cycles": bench.cycle if bench else 0,
                                  "seconds": round(time.time() - started, 1)}, indent=1))
    # the cycle records, for reading a failure
    if bench:
        with open(result.parent / "records.txt", "w") as records:
            for record in bench.records:
                flags = "".join(key[0:2] if value else ".." for key, value in sorted(record["flags"].items()))
                records.write(f"{record['cycle']:5d} {harness.STATES.get(record['status'], record['status']):14s} "
                              f"lock {record['lock']} byp {record['byp']} arm {record['arm']} "
                              f"band {record['band']} steps {record['steps']} trims {record['trim_r']:+4d} "
                              f"{record['trim_f']:+4d} offs {record['offs_r']:+3d} {record['offs_f']:+3d} "
                              f"clr {record['clrflags']:d} tripen {record['tripen']:d} flags {flags} "
                              f"rise {' '.join(f'{v * 1e12:+.1f}' for v in record['rise'])} "
                              f"fall {' '.join(f'{v * 1e12:+.1f}' for v in record['fall'])}\n")
