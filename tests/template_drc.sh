#!/bin/sh
# Kit DRC of the row template tiles
set -eu
gds=$1
folder=$2
rm -rf "$folder"
mkdir -p "$folder"
python3 "$KLAYOUT_PATH/tech/drc/run_drc.py" --path="$gds" --topcell=tiles --run_dir="$folder" \
  --no_density --mp="${JOBS:-2}" > "$folder/run.log" 2>&1 || { tail -20 "$folder/run.log"; exit 1; }

# Count the markers in the report database
report=$(ls "$folder"/*_full.lyrdb 2>/dev/null | head -n 1)
[ -n "$report" ] || { echo "template DRC: no report database in $folder"; exit 1; }
markers=$(grep -c "<item>" "$report" || true)
echo "template DRC: $markers markers on the empty tile and the corner-device tile ($report)"
[ "$markers" -eq 0 ]
