#!/bin/sh
# Strike on the inverse-mode core against a forward-mode copy, same strike and tone
set -eu
corner=${CORNER:-tt}
root=$(pwd)
copy=build/compare/forward

rm -rf "$copy"
mkdir -p "$copy/build"
git ls-files -z | xargs -0 tar cf - | tar xf - -C "$copy"
ln -s "$root/build/venv" "$copy/build/venv"
patch -s -d "$copy" -p1 < variants/forward_mode.patch
make -s -C "$copy" netlists > /dev/null

figures() {
  (cd "$1" && signoff sim signoff/despike_lna.toml strike --corner "$corner") |
    sed -n "s/^strike $corner: //p" | tr ',' '\n' | sed 's/^ *//'
}
inverse=$(figures .)
forward=$(figures "$copy")
[ -n "$inverse" ] && [ -n "$forward" ] || { echo "strike-compare: a strike run gave no figures" >&2; exit 1; }

printf '%-22s %14s %14s\n' "strike at $corner" "inverse, mid" "forward, tank"
for name in strike_charge_fc prestrike_amplitude disturbance_mv disturbance_pct excursion_mv recovery_ns; do
  a=$(echo "$inverse" | sed -n "s/^$name=//p")
  b=$(echo "$forward" | sed -n "s/^$name=//p")
  [ -n "$a" ] && [ -n "$b" ] || { echo "strike-compare: $name missing" >&2; exit 1; }
  printf '%-22s %14s %14s\n' "$name" "$a" "$b"
done
