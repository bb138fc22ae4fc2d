#!/usr/bin/env bash
# The package as an integrator gets it: installed into a fresh prefix, a program built against
# it with pkg-config alone, then one mode case run on an installed example file.
set -euo pipefail
build=$1
source=$2
prefix=$(mktemp -d)
trap 'rm -rf "$prefix"' EXIT

cmake --install "$build" --prefix "$prefix" > "$prefix/install.log"
pc=$(find "$prefix" -name taprill.pc -path '*/pkgconfig/*')
[ -n "$pc" ] || { echo "no taprill.pc under $prefix" >&2; exit 1; }
export PKG_CONFIG_PATH
PKG_CONFIG_PATH=$(dirname "$pc")
read -r -a flags <<< "$(pkg-config --cflags --libs taprill)"

# nothing from the source tree: the consumer sees only the installed headers and libraries
g++ -std=c++17 -O1 "$source/model/tests/consumer.cpp" "${flags[@]}" -o "$prefix/consumer"
for header in run.hpp link.hpp record.hpp; do
    [ -f "$prefix/include/taprill/$header" ] || { echo "header taprill/$header is not installed" >&2; exit 1; }
done
example=$prefix/share/taprill/examples/characterisation_fast.txt
[ -f "$example" ] || { echo "no installed example $example" >&2; exit 1; }
"$prefix/consumer" "$example" > "$prefix/consumer.txt"
cat "$prefix/consumer.txt"
grep -qx 'trained = 1' "$prefix/consumer.txt"
grep -qx 'errors = 0' "$prefix/consumer.txt"
grep -qx 'bits = 2[0-9][0-9][0-9][0-9]' "$prefix/consumer.txt"
