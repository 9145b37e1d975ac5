#!/usr/bin/env bash
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$here")"
out="${NETLIST_DIR:-$root/build/xschem}"

if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" ]; then
    echo "netlist.sh: PDK_ROOT must point at an install holding sky130A" >&2
    exit 1
fi
for tool in xschem script python3; do
    command -v "$tool" >/dev/null || { echo "netlist.sh: $tool not found" >&2; exit 1; }
done

if [ "$#" -gt 0 ]; then
    cells=("$@")
else
    mapfile -t cells < <(python3 "$here/draw.py" --list)
fi
[ "${#cells[@]}" -gt 0 ] || { echo "netlist.sh: no cells listed" >&2; exit 1; }

# xschem writes its undo and history under HOME, so give it a private one
scratch="$(mktemp -d)"
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$scratch/.xschem" "$out"

failed=0
for cell in "${cells[@]}"; do
    schematic="$here/$cell.sch"
    netlist="$out/$cell.spice"
    log="$out/$cell.log"
    rm -f "$netlist"

    if [ ! -f "$schematic" ] || [ ! -f "$here/$cell.sym" ]; then
        echo "FAIL $cell: $cell.sch or $cell.sym missing" >&2
        failed=1
        continue
    fi

    # xschem prints nothing unless it sees a terminal, so it runs under script to keep its messages
    command="cd $(printf %q "$scratch") && HOME=$(printf %q "$scratch") xschem -n -s -q -x"
    command+=" --rcfile $(printf %q "$here/xschemrc") --tcl 'set undo_type memory'"
    command+=" -o $(printf %q "$out") -N $(printf %q "$cell.spice") $(printf %q "$schematic")"
    status=0
    SHELL=/bin/bash script -qefc "$command" /dev/null </dev/null 2>&1 | tr -d '\r' >"$log" || status=$?

    problems=()
    [ "$status" -eq 0 ] || problems+=("xschem exit $status")
    if grep -E -i -q 'error|not found|cannot|can.t open|syntax|malformed|skip record' "$log"; then
        problems+=("xschem reported: $(grep -E -i -m1 'error|not found|cannot|can.t open|syntax|malformed|skip record' "$log")")
    fi
    grep -i '^warning' "$log" | sed "s/^/note $cell: /" >&2 || true
    if [ ! -s "$netlist" ]; then
        problems+=("netlist missing or empty")
    else
        grep -E -q "^(\*\*)?\.subckt $cell( |$)" "$netlist" || problems+=("no .subckt $cell")
        grep -E -q '^(\*\*)?\.ends' "$netlist" || problems+=("no .ends")
        # a missing symbol leaves only a comment where the device should be
        if grep -q 'IS MISSING' "$netlist"; then
            problems+=("$(grep -m1 'IS MISSING' "$netlist")")
        fi
    fi

    if [ "${#problems[@]}" -gt 0 ]; then
        printf 'FAIL %s: %s\n' "$cell" "${problems[*]}" >&2
        failed=1
    else
        echo "ok   $cell -> ${netlist#"$root"/}"
    fi
done
exit "$failed"
