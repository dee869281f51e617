#!/usr/bin/env bash
# Drift bench: lock point over temperature and supply after one calibration
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
exec python3 benches/drift.py
