import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from cocotb_tools.runner import get_runner  # noqa: E402

import cl_cases  # noqa: E402


def main(work):
    work = Path(work).resolve() / "cocotb"
    work.mkdir(parents=True, exist_ok=True)
    summary = work / "summary.txt"
    summary.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "heltock_cl_dsp.sv"], hdl_toplevel="heltock_cl_dsp",
                 build_dir=work, always=True, log_file=work / "build.log")

    # A failed comparison fails the cocotb test but still leaves its count,
    # so only the summary decides what is printed.
    try:
        runner.test(test_module="cl_bench", hdl_toplevel="heltock_cl_dsp", test_dir=work,
                    build_dir=work, seed=1, log_file=work / "cocotb.log",
                    extra_env={"HELTOCK_LOGIC_CL_SUMMARY": str(summary)})
    except SystemExit as exit:
        print(f"logic_cl: cocotb simulation exited with {exit.code}", file=sys.stderr)

    try:
        mismatches = cl_cases.read_summary(summary, len(cl_cases.stimulus()))
    except cl_cases.BenchError as error:
        print(f"logic_cl: cocotb bench gave no count ({error}), see {work / 'cocotb.log'}", file=sys.stderr)
        return 1
    print(f"mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
