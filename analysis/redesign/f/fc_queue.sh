#!/bin/bash
# fc study: run maps jobs "NAME:VIEW:COND" one after another (one stream; run two streams at most).
#   analysis/redesign/f/fc_queue.sh JOB [JOB ...]
D=$(cd "$(dirname "$0")" && pwd)
for j in "$@"; do IFS=: read -r n v c <<< "$j"; "$D/fc_maps.sh" "$n" "$v" "$c"; done
