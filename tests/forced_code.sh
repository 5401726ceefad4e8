#!/usr/bin/env bash
# Phase bench with the code forced one step wrong
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "forced code: copy the project to $work"
(cd "$root" && git ls-files -z | xargs -0 -I{} cp --parents {} "$work")
mkdir -p "$work/build"
cp -r "$root/build/cells" "$root/build/layout" "$work/build/"

echo "forced code: apply the deliberate test bug"
(cd "$work" && patch -s -p1 < tests/cases/phase_code_one_step_wrong.patch)

echo "forced code: run the phase bench at tt"
out=$(cd "$work" && signoff sim signoff/cesro.toml phase --corner tt --samples 0 2>&1) || true
echo "$out" | grep '^phase tt' || true

# Expect a frequency and no spacing figure
if ! echo "$out" | grep -q '^phase tt:.*f_mhz='; then
  echo "forced code: FAIL, the bench printed no frequency"
  exit 1
fi
if echo "$out" | grep -q 'err[0-9_a-z]*_deg='; then
  echo "forced code: FAIL, a spacing figure was printed at the wrong code"
  exit 1
fi
echo "forced code: pass, no spacing figure at the wrong code"
