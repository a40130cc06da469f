#!/usr/bin/env bash
# Takes fagus_seq through the stock flow in $FLOW_HOME into one run folder
# (build/seq_flow unless one is given), then times the routed netlist at
# each kit corner. The figures are read by python3 -m meas.seq_flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/seq_flow}")
results=$work/results/sky130hd/fagus_seq/base

for tool in make yosys openroad sta klayout magic; do
    command -v "$tool" >/dev/null || { echo "seq_flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "seq_flow: FLOW_HOME holds no flow Makefile" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "seq_flow: PDK_ROOT holds no sky130_fd_sc_hd" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    echo "seq_flow: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95; do
    if ! SEQ_CORNER=$corner SEQ_RESULTS=$results SEQ_FLOW_DIR=$root/flow \
            SEQ_OUTPUT_LOADS=$root/flow/output_loads.sdc SEQ_DERATE=$root/flow/derate.tcl \
            sta -no_init -exit "$root/flow/signoff_sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        echo "seq_flow: timing at $corner stopped, see $work/sta_$corner.log" >&2
        exit 1
    fi
done

# the routed netlist's cells, extracted for seq_power
cells=$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' "$results/6_final.v" | sort -u)
mkdir -p "$work/cells"
if ! SEQ_CELLS="$cells" SEQ_CELL_DIR="$work/cells" magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$root/flow/extract_cells.tcl" \
        > "$work/cells/magic.log" 2>&1 < /dev/null; then
    echo "seq_flow: cell extraction stopped, see $work/cells/magic.log" >&2
    exit 1
fi
for cell in $cells; do
    [ -s "$work/cells/$cell.spice" ] || { echo "seq_flow: no extracted netlist of $cell" >&2; exit 1; }
done

# the run's wall time in ngspice's words, so that meas.bench_cpu counts it beside the decks
echo "Total elapsed time (seconds) = $((SECONDS - start))" > "$work/run.log"
touch "$work/done"
