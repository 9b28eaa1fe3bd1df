#!/bin/bash
# Crest-factor isolation decks at one corner
# usage: benches/crest_run.sh DECK CORNER [NAME=VALUE ...], from the repository's root
set -euo pipefail
export PDK=ihp-sg13g2
deck=$1
corner=$2
shift 2
root=$(pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

# corner: MOS, passives, VDDA, VDDD, temperature, core rail for the averager alone; slow_hot
# is slow_cold's transistors, passives and supply at 125 C
case $corner in
  tt) set -- tt typ 3.3 1.2 27 2.3 "$@" ;;
  slow_cold) set -- ss wcs 2.7 1.08 -40 2.5 "$@" ;;
  fast_hot) set -- ff bcs 3.6 1.32 125 1.9 "$@" ;;
  slow_hot) set -- ss wcs 2.7 1.08 125 2.5 "$@" ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
mos=$1 passive=$2 vdd=$3 vddd=$4 temp=$5 vqh=$6
shift 6
params="vdd=$vdd vddd=$vddd vqh=$vqh vc=0.8 shape=3 $*"

# write the deck with the corner's header
folder=$root/build/crest/$(basename "$deck" .sp)_$corner
mkdir -p "$folder"
{
  head -n 1 "$deck"
  for lib in MOSlv MOShv; do echo ".lib $models/corner$lib.lib mos_$mos"; done
  echo ".lib $models/cornerRES.lib res_$passive"
  echo ".lib $models/cornerCAP.lib cap_$passive"
  echo ".lib $models/cornerHBT.lib hbt_$passive"
  echo ".lib $models/cornerDIO.lib dio_$mos"
  echo ".temp $temp"
  echo ".param $params"
  tail -n +2 "$deck" | sed "s#^\.include \([a-z]\)#.include $root/\1#"
} > "$folder/run.sp"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
echo "set num_threads=1" >> "$folder/.spiceinit"

# run and print the figures
echo "running $deck at $corner in $folder"
(cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { echo "ngspice failed, see $folder/run.log" >&2; exit 1; }
grep -E "^(shape|sine|chain|shape_vs_sine_pct)" "$folder/run.log"
