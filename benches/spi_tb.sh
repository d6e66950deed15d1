#!/usr/bin/env bash
# SPI receiver cocotb bench
set -euo pipefail
out="${SIGNOFF_DIR:-build/spi}"
mkdir -p "$out"

# Run the model comparison and the reset test on Icarus
command -v iverilog >/dev/null || { echo "spi_tb: iverilog is not on PATH" >&2; exit 1; }
python3 benches/spi/run.py --out "$out/cocotb"
