# Checks for the ctest shell scripts: check NAME COMMAND..., figure KEY FILE, and a scratch folder $work.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    local name=$1
    shift
    if "$@"; then
        echo "pass $name"
    else
        echo "FAIL $name"
        failures=$(( failures + 1 ))
    fi
}
figure() {
    awk -F' = ' -v key="$1" '$1 == key { print $2 }' "$2"
}
