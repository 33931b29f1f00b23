#!/bin/sh
# seq: the sequencer's self-checking bench and its reset test in Icarus, built in $SIGNOFF_DIR.
set -u
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# FIGURE
# The number on the log's one line of seq.NAME; fails where the log has none or several.
value() {
  lines=$(grep -c "^seq\.$2 = [0-9][0-9]*\$" "$1")
  if [ "$lines" -ne 1 ]; then
    echo "seq.sh: $1 has $lines lines of seq.$2" >&2
    exit 1
  fi
  sed -n "s/^seq\.$2 = //p" "$1"
}

# BUILD AND RUN
# The model's cases build apart, since its fixed step would slow every other case. It runs on a
# parameter set from the model bench at tt. The calibration runs once on the noiseless model and
# once with 0.2 mV rms of seeded input noise, which the majority of the last three bits must ride.
run() {
  name=$1
  shift
  iverilog -g2012 -o "$folder/$name.vvp" "$@" > "$folder/$name.build.log" 2>&1 \
    || { cat "$folder/$name.build.log" >&2; echo "seq.sh: $name does not compile" >&2; exit 1; }
  vvp -n "$folder/$name.vvp" +ec_model_params=tests/cases/ec_model_tt.params > "$folder/$name.log" 2>&1 \
    || { tail -20 "$folder/$name.log" >&2; echo "seq.sh: $name stopped" >&2; exit 1; }
}

run ec_seq_tb tb/ec_seq_tb.sv rtl/ec_seq.sv model/ec_model.sv
run ec_seq_model_tb -Pec_seq_tb.MODEL_CASES=1 tb/ec_seq_tb.sv rtl/ec_seq.sv model/ec_model.sv
run ec_seq_cal_tb tb/ec_seq_cal_tb.sv rtl/ec_seq.sv model/ec_model.sv
run ec_seq_cal_noise_tb -Pec_seq_cal_tb.NOISE_RMS=0.2e-3 tb/ec_seq_cal_tb.sv rtl/ec_seq.sv model/ec_model.sv
run ec_seq_reset_tb tb/ec_seq_reset_tb.sv rtl/ec_seq.sv

grep -h "^seq check failed" "$folder/ec_seq_tb.log" "$folder/ec_seq_model_tb.log" \
  "$folder/ec_seq_cal_tb.log" "$folder/ec_seq_cal_noise_tb.log" >&2
bench_failures=$(value "$folder/ec_seq_tb.log" failures) || exit 1
model_failures=$(value "$folder/ec_seq_model_tb.log" failures) || exit 1
cal_failures=$(value "$folder/ec_seq_cal_tb.log" failures) || exit 1
noise_failures=$(value "$folder/ec_seq_cal_noise_tb.log" failures) || exit 1
unknown=$(value "$folder/ec_seq_reset_tb.log" unknown_outputs) || exit 1
echo "failures = $((bench_failures + model_failures + cal_failures + noise_failures))"
echo "unknown_outputs = $unknown"
