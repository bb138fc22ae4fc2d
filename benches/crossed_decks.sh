#!/bin/bash
# Design decks at the crossed corners, run by hand: benches/crossed_decks.sh DECK CORNER
set -e
deck=$1
corner=$2

# corner from benches/crossed.toml
read mos res cap temp supply < <(python3 -c '
import sys, tomllib
corners = {c["name"]: c for c in tomllib.load(open("benches/crossed.toml", "rb"))["corner"]}
c = corners[sys.argv[1]]
print(c["process"], c["res"], c["cap"], c["temp"], c["vdd"])' $corner) || { echo "no corner $corner in benches/crossed.toml" >&2; exit 2; }

# Leg counts are the DRAM pull-down's nearest to 34 ohm at VDDQ/2 at each crossing.
case $corner in
  slow_cold) legs=8 ;;
  fast_hot|slow_fast_passives|fast_slow_passives) legs=7 ;;
  *) legs=none ;;
esac
[ -f benches/design/$deck.sp ] || { echo "no deck benches/design/$deck.sp" >&2; exit 2; }
if [ $legs = none ] && grep -q '^\.param dram_legs=' benches/design/$deck.sp; then
  echo "no DRAM leg count for $corner" >&2
  exit 2
fi

# the deck's own corner lines replaced
folder=build/crossed_${deck}_${corner}
mkdir -p $folder
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/
sed -e "s/^\.lib cornerMOSlv.lib mos_tt$/.lib cornerMOSlv.lib mos_$mos/" \
    -e "s/^\.lib cornerRES.lib res_typ$/.lib cornerRES.lib res_$res/" \
    -e "s/^\.lib cornerCAP.lib cap_typ$/.lib cornerCAP.lib cap_$cap/" \
    -e "s/^\.temp 25$/.temp $temp/" \
    -e "s/^\.param \(vsup\|vs\|vq\)=1\.2$/.param \1=$supply/" \
    -e "s/^\.param dram_legs=7$/.param dram_legs=$legs/" \
    -e "s#^\.include \.\./\([a-z]*\)/#.include ../../benches/\1/#" \
    benches/design/$deck.sp > $folder/$deck.sp

# A deck whose corner lines did not all change must not run at a mixed corner.
for line in "mos_$mos" "res_$res" "cap_$cap" "^\.temp $temp$" "^\.param [a-z]*=$supply$"; do
  grep -q "$line" $folder/$deck.sp || { echo "$deck: no line $line after the corner change" >&2; exit 1; }
done

cd $folder
PDK=ihp-sg13g2 /usr/bin/time -f "wall_s=%e cpu_user_s=%U cpu_sys_s=%S" -o time.txt ngspice -b $deck.sp > run.log 2> run.err
