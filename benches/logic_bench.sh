#!/usr/bin/env bash
# Logic bench: the Icarus benches of urbel_fbdom and urbel_ctrl, the noise-shaping checks of the
# modulator's output, and the closed-loop cases of the loop model around the Verilated urbel_ctrl
# with the typical parameters in model/params_tt.txt. Prints failures and reset_unknown_outputs.
# A bench that does not run to its closing line is an error (exit 1), never a pass.
set -uo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

rtl_fb="rtl/urbel_tri.sv rtl/urbel_mash.sv rtl/urbel_tie.sv rtl/urbel_fbdom.sv"
rtl_ctrl="rtl/urbel_fbcount.sv rtl/urbel_regs.sv rtl/urbel_seq.sv rtl/urbel_ctrl.sv"
failures=0

die() { echo "logic bench: $*" >&2; exit 1; }

# ICARUS BENCHES
run_tb() {
  local top=$1; shift
  iverilog -g2012 -o "$out/$top.vvp" -s "$top" "$@" "tests/rtl/$top.sv" > "$out/$top.build.log" 2>&1 ||
    die "$top does not compile, see $out/$top.build.log"
  vvp -n "$out/$top.vvp" +dump_dir="$out" > "$out/$top.log" 2>&1
  local last
  last=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/$top.log" | tail -1)
  [ -n "$last" ] || die "$top ended without its closing line, see $out/$top.log"
  grep '^FAIL' "$out/$top.log" | sed "s/^/$top: /" >&2
  echo "$top: $last" >&2
  failures=$(( failures + $(echo "$last" | awk '{ print $3 }') ))
}

run_tb tb_fbdom $rtl_fb
run_tb tb_ctrl_count rtl/urbel_fbcount.sv
run_tb tb_ctrl_regs $rtl_fb $rtl_ctrl
run_tb tb_ctrl_seq $rtl_fb $rtl_ctrl
run_tb tb_reset $rtl_fb $rtl_ctrl

unknown=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/tb_reset.log" | tail -1)
[ -n "$unknown" ] || die "tb_reset printed no reset_unknown_outputs"

# NOISE SHAPING (V8) AND IDLE TONES (V9, M10)
psd() {
  local file=$1; shift
  [ -s "$out/$file" ] || die "tb_fbdom wrote no $file"
  if ! python3 tests/rtl/mash_psd.py "$out/$file" "$@" > "$out/$file.psd.log" 2>&1; then
    sed "s/^/$file: /" "$out/$file.psd.log" >&2
    grep -q '^highest_bin_db = ' "$out/$file.psd.log" || die "spectrum check of $file did not run"
    failures=$(( failures + 1 ))
  fi
}

psd mash_v8.txt --ratio24 206666945 --octave-db 3 --bin-db 8
psd mash_v9_4.txt --ratio24 205520896 --bin-db 12
psd mash_v9_8.txt --ratio24 203423744 --bin-db 12
psd mash_m10.txt --ratio24 201342976 --bin-db 12

# CLOSED-LOOP CASES AROUND THE MODEL
make -s -C model > "$out/model_build.log" 2>&1 || die "the model does not build, see $out/model_build.log"
build/model/urbel_model --params model/params_tt.txt --scenario logic > "$out/model_logic.log" 2>&1
rc=$?
model_fail=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/model_logic.log" | tail -1)
[ -n "$model_fail" ] || die "the model's logic cases printed no failures count (exit $rc), see $out/model_logic.log"
grep -i 'fail' "$out/model_logic.log" | grep -v '^failures = ' | sed 's/^/model: /' >&2
failures=$(( failures + model_fail ))

echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"

# wall and CPU time of the bench and the processes it waited for
times > "$out/times.txt"
cpu=$(tail -1 "$out/times.txt" | tr 'ms' '  ' | awk '{ printf "%.0f", $1 * 60 + $2 + $3 * 60 + $4 }')
echo "bench times: wall $SECONDS s, cpu $cpu s" >&2
