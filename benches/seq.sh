#!/bin/sh
# seq: the sequencer's self-checking bench and its reset test in Icarus, built in $SIGNOFF_DIR.
set -u
folder=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

# FIGURE
# Prints the log's one line of seq.NAME as NAME, and fails where the log has none or several.
figure() {
  lines=$(grep -c "^seq\.$2 = [0-9][0-9]*\$" "$1")
  if [ "$lines" -ne 1 ]; then
    echo "seq.sh: $1 has $lines lines of seq.$2" >&2
    exit 1
  fi
  sed -n "s/^seq\.$2 = /$2 = /p" "$1"
}

# BUILD AND RUN
for bench in ec_seq_tb ec_seq_reset_tb; do
  iverilog -g2012 -o "$folder/$bench.vvp" "tb/$bench.sv" rtl/ec_seq.sv > "$folder/$bench.build.log" 2>&1 \
    || { cat "$folder/$bench.build.log" >&2; echo "seq.sh: $bench does not compile" >&2; exit 1; }
  vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1 \
    || { tail -20 "$folder/$bench.log" >&2; echo "seq.sh: $bench stopped" >&2; exit 1; }
done

grep "^seq check failed" "$folder/ec_seq_tb.log" >&2
figure "$folder/ec_seq_tb.log" failures
figure "$folder/ec_seq_reset_tb.log" unknown_outputs
