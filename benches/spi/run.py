"""SPI receiver cocotb run on Icarus"""

import argparse
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "funistim_ctrl.sv"

# The runner hands its own sys.path to the simulator's Python
sys.path[:0] = [str(ROOT), str(HERE)]


def simulate(out, top, sources, module, parameters=None):
    """Build one toplevel and run one cocotb module; fail on any failed or missing test."""
    runner = get_runner("icarus")
    folder = out / module
    runner.build(sources=sources, hdl_toplevel=top, build_dir=folder, timescale=("1ns", "1ps"),
                 parameters=parameters or {}, build_args=["-Wall", "-Wno-timescale"], always=True,
                 log_file=folder / "build.log")
    environment = {
        "PYTHONDONTWRITEBYTECODE": "1",
        "COCOTB_ANSI_OUTPUT": "0",
        "COCOTB_LOG_LEVEL": "WARNING",
        "GPI_LOG_LEVEL": "WARNING",
    }
    results = runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
                          parameters=parameters or {}, seed=1, extra_env=environment,
                          results_xml=str(folder / "results.xml"))
    tests, failed = get_results(Path(results))
    if tests == 0 or failed:
        sys.exit(f"spi_tb: {module} ran {tests} tests, {failed} of them failed")
    print(f"spi_tb: {module} ran {tests} tests, none failed", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/spi")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Compare the controller with the model
    print("spi_tb: frames against the reference model", flush=True)
    simulate(out, "funistim_ctrl", [RTL], "ctrl_cocotb")

    # Check every output for X and Z after reset
    print("spi_tb: outputs after reset", flush=True)
    from reset_cocotb import CONDITIONS
    simulate(out, "spi_reset_top", [RTL, HERE / "reset_top.sv"], "reset_cocotb", {"COPIES": len(CONDITIONS)})


if __name__ == "__main__":
    main()
