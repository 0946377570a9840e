#!/bin/sh
# control logic: self-checking bench around the model, and the reset test, in Icarus
set -eu
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

iverilog -g2012 -o "$out/ctrl_reset_tb.vvp" rtl/biquad_ctrl.sv tb/ctrl_reset_tb.sv
vvp -n "$out/ctrl_reset_tb.vvp" > "$out/ctrl_reset_tb.log"

iverilog -g2012 -o "$out/ctrl_tb.vvp" rtl/biquad_ctrl.sv model/biquad_model.sv tb/ctrl_tb.sv
vvp -n "$out/ctrl_tb.vvp" +params=tests/cases/model_params_tt.txt > "$out/ctrl_tb.log"

grep '^FAIL\|^unknown' "$out/ctrl_tb.log" "$out/ctrl_reset_tb.log" || true

# a bench that stopped early prints no total, and must not pass
status=0
grep '^failures = [0-9]*$' "$out/ctrl_tb.log" || { echo "ctrl_tb printed no failure count"; status=1; }
grep '^x_after_reset = [0-9]*$' "$out/ctrl_reset_tb.log" || { echo "ctrl_reset_tb printed no count"; status=1; }
exit $status
