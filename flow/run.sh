#!/usr/bin/env bash
set -euo pipefail

source=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd -P)
project=$(dirname "$source")
work=$(realpath -m "${1:-.}")
shift || true

# Results go to the work folder only, and never into the sources.
case "$work/" in
    "$project/build/"*) ;;
    "$project/"*) echo "run.sh: $work is inside the project's sources" >&2; exit 1 ;;
esac
mkdir -p "$work"

# Yosys's abc can hang on a long TMPDIR when TERM is unset.
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$source/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    "$@"
