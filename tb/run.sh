#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

python3 tb/sim.py --top megmira_tb --figure checks --figure failures \
  --figure pad_latency_cycles --figure lane_latency_cycles --figure overlap_cycles \
  tb/checks.sv tb/overlap.sv rtl/megmira_seq.sv model/megmira_model.sv tb/megmira_harness.sv tb/megmira_tb.sv
python3 tb/sim.py --top megmira_reset_tb --figure unknown_outputs \
  tb/checks.sv rtl/megmira_seq.sv tb/megmira_reset_tb.sv
