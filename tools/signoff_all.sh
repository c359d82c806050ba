#!/bin/sh
# ---------------------------------------------------------------------------
# signoff_all.sh   signoff run on every configuration in signoff/
# ---------------------------------------------------------------------------
set -u

mkdir -p build
status=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
    code=$?
    verdict=$(tail -n 1 "build/signoff-$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "signoff_all: $config ended with '$verdict'" >&2; status=1 ;;
    esac
    [ "$code" -eq 0 ] || status=1
done
exit $status
