#!/bin/bash
# fe study: maps jobs "NAME:VIEW:COND" one after another (one stream; two streams at most).
D=$(cd "$(dirname "$0")" && pwd)
for j in "$@"; do IFS=: read -r n v c <<< "$j"; "$D/fe_maps.sh" "$n" "$v" "$c"; done
