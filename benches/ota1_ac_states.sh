#!/bin/sh
# ota1_ac: writes its second circuit (no argument, or "states": ota1_ac_states.sp) or third ("swing":
# ota1_ac_swing.sp) in the run folder: this run's own header (the title, the corner's models, options, temperature
# and supply, and the leaf cells), the reference leaf where the deck carries it itself (signoff/int1.toml does not
# list ref), then benches/ota1_ac_NAME.cir.
here=$(dirname "$0")
name=${1:-states}
deck=$(grep -l '^\.include cells\.spice$' *.sp 2>/dev/null | grep -v '^ota1_ac_states\.sp$' | grep -v '^ota1_ac_swing\.sp$' | head -1)
if [ -z "$deck" ]; then
  echo "error: no deck with the run's header in $(pwd)"
  exit 1
fi
sed -n '1,/^\.include cells\.spice$/p' "$deck" > "ota1_ac_$name.sp"
sed -n '/^\.subckt ref /,/^\.ends ref$/p' "$deck" >> "ota1_ac_$name.sp"
cat "$here/ota1_ac_$name.cir" >> "ota1_ac_$name.sp"
