#!/usr/bin/env bash
# Writes the .spiceinit that every run folder needs: spiceinit.sh DIR
set -euo pipefail
cat > "$1/.spiceinit" <<END
set num_threads=1
set numdgt=12
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
END
