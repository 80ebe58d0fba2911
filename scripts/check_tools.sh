#!/usr/bin/env bash
# The EDA tools come with the machine; check the versions Wacor relies on.
set -u
fail=0
need() {  # name, command, expected substring
    local name=$1 cmd=$2 want=$3 out
    if ! command -v "${cmd%% *}" >/dev/null 2>&1; then
        echo "check_tools: MISSING $name: '${cmd%% *}' is not on PATH (Wacor needs $want)" >&2
        fail=1; return
    fi
    out=$(eval "$cmd" 2>&1 </dev/null | head -5)
    if ! grep -q -- "$want" <<<"$out"; then
        echo "check_tools: WRONG VERSION of $name: wanted '$want', got: $(head -2 <<<"$out" | tr '\n' ' ')" >&2
        fail=1; return
    fi
    echo "check_tools: $name ok ($want)"
}
need ngspice  "ngspice -v"        "ngspice-45"
need OpenSTA  "sta -version"      "3.1.0"
need Yosys    "yosys -V"          "Yosys 0.69"
need OpenROAD "openroad -version" "26Q2"
need Magic    "magic --version"   "8.3"
need python3  "python3 --version" "Python 3.11"
if [ ! -d "${PDK_ROOT:-/opt/pdk}/sky130A" ]; then
    echo "check_tools: MISSING kit sky130A under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2; fail=1
fi
# The OpenROAD flow folder: its sky130hd platform gives the place-and-route LEFs and
# the nominal OpenRCX rules the spec pairs with tt (spec/signoff.toml, ${FLOW_HOME}).
plat="${FLOW_HOME:-}/platforms/sky130hd"
if [ -z "${FLOW_HOME:-}" ]; then
    echo "check_tools: MISSING FLOW_HOME: FLOW_HOME is not set; it must name the OpenROAD flow folder holding platforms/sky130hd (lef/sky130_fd_sc_hd.tlef, lef/sky130_fd_sc_hd_merged.lef, rcx_patterns.rules)" >&2
    fail=1
else
    flow_ok=1
    for f in lef/sky130_fd_sc_hd.tlef lef/sky130_fd_sc_hd_merged.lef rcx_patterns.rules; do
        if [ ! -f "$plat/$f" ]; then
            echo "check_tools: MISSING FLOW_HOME platform file: FLOW_HOME=$FLOW_HOME has no platforms/sky130hd/$f" >&2
            fail=1; flow_ok=0
        fi
    done
    if [ $flow_ok -eq 1 ]; then echo "check_tools: FLOW_HOME ok ($plat)"; fi
fi
exit $fail
