#!/bin/sh
# Strike on the inverse-mode core against a forward-mode copy, same strike and tone
set -eu
corners=${*:-tt}
root=$(pwd)
copy=build/compare/forward
record=build/compare/strike_compare.txt

# forward-mode copy: schematic and drawn core, extracted like the product
rm -rf "$copy"
mkdir -p "$copy/build"
git ls-files -z | xargs -0 tar cf - | tar xf - -C "$copy"
ln -s "$root/build/venv" "$copy/build/venv"
patch -s -d "$copy" -p1 < variants/forward_mode.patch
make -s -C "$copy" netlists layout > /dev/null

# every figure the strike run prints, one name=value a line; the run's
# waveforms are kept for the datasheet plots as build/compare/NAME_CORNER.txt
figures() {
  (cd "$1" && signoff sim signoff/despike_lna.toml strike --corner "$2" --samples 0) |
    sed -n "s/^strike $2: //p" | tr ',' '\n' | sed 's/^ *//' | grep '='
  cp "$1/build/signoff/despike_lna.sim.strike/spec/strike/$2/strike_out.txt" "build/compare/$3_$2.txt"
}

: > "$record"
for corner in $corners; do
  rm -f "build/compare/inverse_$corner.txt" "build/compare/forward_$corner.txt"
  inverse=$(figures . "$corner" inverse) || true
  forward=$(figures "$copy" "$corner" forward) || true
  [ -n "$inverse" ] && [ -n "$forward" ] || { echo "strike-compare: a strike run at $corner gave no figures" >&2; exit 1; }
  [ -s "build/compare/inverse_$corner.txt" ] && [ -s "build/compare/forward_$corner.txt" ] ||
    { echo "strike-compare: a strike run at $corner left no waveforms" >&2; exit 1; }

  # Names come from the inverse run, so a bench that prints more figures
  # (one per strike instant, say) is compared without a change here.
  table=build/compare/table_$corner.txt
  printf '%-26s %14s %14s %12s\n' "strike at $corner" "inverse, mid" "forward, tank" "inv/fwd %" > "$table"
  for name in $(echo "$inverse" | sed 's/=.*//'); do
    a=$(echo "$inverse" | sed -n "s/^$name=//p")
    b=$(echo "$forward" | sed -n "s/^$name=//p")
    [ -n "$b" ] || { echo "strike-compare: $name missing from the forward run at $corner" >&2; exit 1; }
    ratio=$(awk -v a="$a" -v b="$b" 'BEGIN { if (b + 0 == 0) print "-"; else printf "%.1f", 100 * a / b }')
    printf '%-26s %14s %14s %12s\n' "$name" "$a" "$b" "$ratio" >> "$table"
  done
  echo >> "$table"
  cat "$table" >> "$record"
  cat "$table"
done
echo "recorded in $record"
