import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fellowphase import logicloop, registers, spice  # noqa: E402

HERE = Path(__file__).resolve().parent
RTL = HERE.parent / "rtl"
SOURCES = ["fp_pkg.sv", "fp_fbcount.sv", "fp_regs.sv", "fp_band.sv", "fp_lock.sv", "fp_duty.sv",
           "fp_seq.sv", "fp_ctrl.sv"]
BUILD_JOBS = 2

ENTRY = re.compile(r"\bICP_CODE\s*\[\s*(\d)\s*\]")
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


def run(command, folder, label):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{label}: {error}") from error
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{label} exited with {result.returncode}\n{tail}")
    return result.stdout


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def figures(text, label, names):
    found = dict(FIGURE.findall(text))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{label} printed no {', '.join(missing)} line")
    return {name: int(found[name]) for name in names}


def icarus_package(text):
    """The package with the pump table as one flat vector.

    Icarus has neither unpacked nor packed array parameters, so its copy of the package carries
    ICP_CODE as a 32-bit vector and each ICP_CODE[n] becomes a part-select of it.
    """
    try:
        table = registers.pump_declaration(text)
    except registers.TableError as error:
        raise BenchError(str(error)) from error
    flat = "localparam logic [31:0] ICP_CODE_FLAT = {" + ", ".join(f"4'd{code}" for code in reversed(table.codes)) + "};"
    text = text[:table.start] + flat + text[table.end:]
    text = ENTRY.sub(lambda entry: f"ICP_CODE_FLAT[{4 * int(entry.group(1)) + 3}:{4 * int(entry.group(1))}]", text)
    if "ICP_CODE[" in text.replace(" ", ""):
        raise BenchError("fp_pkg.sv indexes ICP_CODE other than by a digit")
    return text


def verilator_bench(folder):
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir()
    command = [tool("verilator"), "--binary", "--timing", "--no-sched-zero-delay", "--timescale", "1ps/1fs",
               "-j", str(BUILD_JOBS), "-Mdir", str(build), "--top-module", "logic_tb", "-o", "logic_tb"]
    command += [str(RTL / name) for name in SOURCES] + [str(HERE / "logic_tb.sv")]
    run(command, folder, "verilator_build")
    text = run([str(build / "logic_tb")], folder, "logic_tb")

    result = figures(text, "logic_tb", ["failures", "cases"])
    passed = re.findall(r"^PASS (\S+)$", text, re.M)
    failed = re.findall(r"^FAIL (\S+): (.*)$", text, re.M)
    if len(passed) + len(failed) != result["cases"] or len(failed) != result["failures"]:
        raise BenchError(f"logic_tb reports {result['cases']} cases and {result['failures']} failures, "
                         f"but printed {len(passed)} PASS and {len(failed)} FAIL lines")
    return result, [f"{name}: {detail}" for name, detail in failed]


def icarus_reset(folder):
    build = folder / "icarus"
    build.mkdir(exist_ok=True)
    package = build / "fp_pkg.sv"
    package.write_text(icarus_package((RTL / "fp_pkg.sv").read_text()))
    sources = [str(package)] + [str(RTL / name) for name in SOURCES[1:]] + [str(HERE / "logic_reset_tb.sv")]
    image = build / "logic_reset_tb.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "logic_reset_tb"] + sources, folder, "iverilog_build")
    text = run([tool("vvp"), "-n", str(image)], folder, "logic_reset_tb")
    unknown = re.findall(r"^unknown (\S+)$", text, re.M)
    result = figures(text, "logic_reset_tb", ["unknown_outputs"])
    if len(unknown) != result["unknown_outputs"]:
        raise BenchError(f"logic_reset_tb lists {len(unknown)} unknown bits but reports {result['unknown_outputs']}")
    return result["unknown_outputs"], unknown


def closed_loop(folder):
    results = list(logicloop.run_cases(folder))
    for entry in results:
        if (len(entry) != 3 or not isinstance(entry[0], str) or not isinstance(entry[1], bool)
                or not isinstance(entry[2], str)):
            raise BenchError(f"logicloop.run_cases returned {entry!r}, expected (name, passed, detail)")
    return results


def main():
    folder = spice.workdir("logic")
    try:
        plain, misses = verilator_bench(folder)
        unknown, unknown_bits = icarus_reset(folder)
        loop = closed_loop(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    for miss in misses:
        print(f"FAIL {miss}", file=sys.stderr)
    for name in unknown_bits:
        print(f"FAIL reset: {name} is unknown after reset", file=sys.stderr)

    failures = plain["failures"]
    cases = plain["cases"]
    for name, passed, detail in loop:
        if not passed:
            failures += 1
            print(f"FAIL {name}: {detail}", file=sys.stderr)
    cases += len(loop)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {cases}")
    print(f"closed_loop_cases = {len(loop)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
