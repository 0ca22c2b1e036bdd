#!/usr/bin/env bash
# ======================================================================
# model.sh   Model bench: fit model/snola_lna.va at one corner
# ======================================================================
#
# signoff runs this once a corner from the project's root, with the
# corner's models in $SIGNOFF_HEADER and the extracted core with the bias
# blocks in $SIGNOFF_NETLIST. Everything it writes stays in $SIGNOFF_DIR.
#
#   1. the amplifier: amp_sp (S-parameters and stage currents),
#      amp_noise (noise factor and the stage transfers), amp_tran (one
#      tone at two powers near compression, set from the gain of amp_sp);
#   2. meas/model.py fits the model's parameters to those runs;
#   3. OpenVAF compiles model/snola_lna.va;
#   4. the model: lna_sp, lna_noise and lna_tran (two tones at 140 and
#      141 GHz), and meas/model.py prints the model's figures.

set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
python=$root/.venv/bin/python

fail() {
  echo "model: $*" >&2
  exit 1
}

simulate() {
  ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "ngspice failed on $1.sp, see $run/$1.log"
}

reduce() {
  PYTHONPATH=$root "$python" -m meas.model "$1" "$run" || fail "meas.model $1 failed"
}

cd "$run"
cat > amp.spice <<DECK
* written by bench/model.sh: the corner's models, the cells and the top level
.include $header
.include $netlist
.include $root/netlist/coil.spice
.include $root/netlist/snola_decap.spice
.include $root/netlist/snola_top.spice
DECK
cp "$root"/bench/model/*.sp .

simulate amp_sp
reduce drive
simulate amp_noise
simulate amp_tran
reduce fit

openvaf "$root/model/snola_lna.va" -o snola_lna.osdi > openvaf.log 2>&1 \
  || fail "OpenVAF failed, see $run/openvaf.log"

simulate lna_sp
simulate lna_noise
simulate lna_tran
reduce report
