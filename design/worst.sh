#!/bin/sh
# Least and greatest of each figure in corners.sh output, with its corner.
#   sh design/worst.sh FILE...
cat "$@" | awk '$4 == "=" {print $3, $1, $2, $5}' | sort -k1,1 -k4g | awk '
    $1 != name { if (name != "") print name, "least", least, "greatest", last; name = $1; least = $4 " (" $2 " " $3 ")" }
    { last = $4 " (" $2 " " $3 ")" }
    END { print name, "least", least, "greatest", last }'
