#!/usr/bin/env python3
"""Logic bench: domsaw_ctrl around the model's core under cocotb and Icarus, and the reset test"""
import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
SOURCES = [ROOT / "rtl" / name for name in ("domsaw_sync.sv", "domsaw_vote.sv", "domsaw_regport.sv",
                                             "domsaw_ctrl.sv")]
TOP = "domsaw_ctrl"
STOPPED = ("the case runs to its end", "the case writes its result")
# a case that takes longer has hung
CASE_TIMEOUT = 600


def log(text):
    print(f"[logic] {text}", file=sys.stderr, flush=True)


def compile_bench(build):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"), always=True,
                 log_file=build / "build.log")


def simulator_environment(name, result):
    """What cocotb's own runner hands vvp, for one case"""
    import cocotb_tools.config
    import find_libpython
    libpython = os.environ.get("LIBPYTHON_LOC") or find_libpython.find_libpython()
    if libpython is None:
        raise RuntimeError("no libpython for cocotb")
    environment = dict(os.environ)
    environment.update({
        "DOMSAW_CASE": name, "DOMSAW_RESULT": str(result),
        "PATH": environment.get("PATH", "") + os.pathsep + str(cocotb_tools.config.libs_dir),
        "PYTHONPATH": os.pathsep.join([str(LOGIC), str(ROOT)] + sys.path),
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, cocotb_tools.config.pygpi_entry_point()]),
        "COCOTB_TOPLEVEL": TOP, "COCOTB_TEST_MODULES": "logic_bench", "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(result.parent / "results.xml")})
    return environment


def run_case(name, build, folder):
    """One case in its own folder and process; its result, or a failed check saying why it has none"""
    import cocotb_tools.config
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    started = time.time()
    command = ["vvp", "-m", cocotb_tools.config.lib_entry("vpi", "icarus"), str(build / "sim.vvp"), "-none"]
    try:
        with open(folder / "sim.log", "w") as output:
            subprocess.run(command, cwd=folder, env=simulator_environment(name, result), stdout=output,
                           stderr=subprocess.STDOUT, timeout=CASE_TIMEOUT)
    except (subprocess.TimeoutExpired, RuntimeError, OSError) as error:
        log(f"case {name}: the simulator stopped ({error})")
    if not result.is_file():
        return {"case": name, "checks": [{"name": "the case writes its result", "ok": False,
                                           "detail": f"no result; see {folder / 'sim.log'}"}],
                "seconds": round(time.time() - started, 1)}
    return json.loads(result.read_text())


def reset_test(build):
    """Unknown output bits in and after reset, from the Icarus reset test"""
    binary = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb"] + [str(path) for path in SOURCES] +
                   [str(LOGIC / "reset_tb.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    (build / "reset.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("unknown outputs") or line.startswith("reset test"):
            log(line)
    return reset_count(run.stdout, run.returncode)


def reset_count(output, returncode):
    """The reset test's one count of unknown output bits; anything else is an error"""
    found = re.findall(r"^reset_unknowns = (\d+)$", output, re.M)
    looks = re.findall(r"^reset test: (\d+) looks", output, re.M)
    if returncode != 0 or len(found) != 1 or len(looks) != 1 or int(looks[0]) == 0:
        raise RuntimeError(f"the reset test gave no count (exit {returncode})")
    return int(found[0])


def summarise(results, names):
    """Failed checks over every case, and the cases that ran to their end

    A case with no result, or one that stopped, counts as a failure and not as a case run.
    """
    by_name = {result["case"]: result for result in results}
    failures, ran, listed = 0, 0, []
    for name in names:
        result = by_name.get(name)
        if result is None:
            failures += 1
            listed.append((name, "the case gave no result", ""))
            continue
        failed = [check for check in result["checks"] if not check["ok"]]
        if not result["checks"]:
            failed = [{"name": "the case made no check", "detail": ""}]
        failures += len(failed)
        if not any(check["name"] in STOPPED for check in failed) and result["checks"]:
            ran += 1
        listed += [(name, check["name"], check["detail"]) for check in failed]
    return failures, ran, listed


def main(argv=None):
    parser = argparse.ArgumentParser(description="domsaw_ctrl bench around the model")
    parser.add_argument("--case", action="append", help="run these cases only (a regular expression each)")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    args = parser.parse_args(argv)
    started = time.time()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"[logic] FAILED: missing {tool}", file=sys.stderr)
            return 1
    sys.path.insert(0, str(LOGIC))
    sys.path.insert(0, str(ROOT))
    try:
        from cases import CASES
    except ImportError as error:
        print(f"[logic] FAILED: {error}", file=sys.stderr)
        return 1
    names = [name for name in CASES if not args.case or any(re.search(pattern, name) for pattern in args.case)]
    if not names:
        print("[logic] FAILED: no case matches", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out).resolve()
    build = out / "sim"
    build.mkdir(parents=True, exist_ok=True)
    log("waits and sample counts: the logic's defaults, none shortened")
    try:
        compile_bench(build)
        unknowns = reset_test(build)
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired, RuntimeError, SystemExit) as error:
        print(f"[logic] FAILED: {error}", file=sys.stderr)
        return 1
    log(f"reset test: {unknowns} unknown output bits")

    # cases in parallel, one process and folder each
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {pool.submit(run_case, name, build, out / "cases" / name): name for name in names}
        for job in concurrent.futures.as_completed(jobs):
            result = job.result()
            failed = [check for check in result["checks"] if not check["ok"]]
            log(f"case {result['case']}: {len(result['checks']) - len(failed)} of {len(result['checks'])} checks "
                f"pass, {result.get('cycles', 0)} CKL cycles, {result['seconds']} s")
            results.append(result)

    # failures, listed
    failures, ran, listed = summarise(results, names)
    for name, check, detail in listed:
        log(f"FAIL {name}: {check}: {detail}")
    (out / "results.json").write_text(json.dumps(results, indent=1))
    log(f"{ran} of {len(names)} cases ran to their end, {failures} failed checks, "
        f"logic bench {time.time() - started:.0f} s")
    print(f"failures = {failures}", flush=True)
    print(f"cases = {ran}", flush=True)
    print(f"reset_unknowns = {unknowns}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
