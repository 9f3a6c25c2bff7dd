# slots.sh - sourced by benches/loop/params.sh and benches/loop/noise.sh: the slots that bound the
# ngspice processes of one params.sh run to PARAMS_J at a time. SLOTS_DIR names a folder in that
# run's own folder with one file a slot (SLOTS_N of them); an ngspice run takes a free slot (flock)
# for its process and gives it back when the process ends; a ring chain takes one before it starts
# and holds it to its end (SLOT_HOLD=1 in the chain). Without SLOTS_DIR (PARAMS_J = 1, or noise.sh
# run on its own) every run starts at once.

# slot_get: the first free slot, waiting while all are taken; slot_put: gives it back
slot_get() {
  [ -n "${SLOTS_DIR:-}" ] && [ "${SLOT_HOLD:-0}" != 1 ] || return 0
  local i
  while :; do
    for i in $(seq 0 $((SLOTS_N - 1))); do
      exec {SLOT_FD}>> "$SLOTS_DIR/slot.$i"
      if flock -n "$SLOT_FD"; then return 0; fi
      exec {SLOT_FD}>&-
    done
    sleep 0.5
  done
}
slot_put() {
  [ -n "${SLOT_FD:-}" ] && [ "${SLOT_HOLD:-0}" != 1 ] || return 0
  flock -u "$SLOT_FD"; exec {SLOT_FD}>&-; SLOT_FD=
}
# slot_take I: slot I, waiting for it, on descriptor SLOT_FD, for a job started next in the
# background (SLOT_HOLD=1 in it); the caller then closes its own copy (slot_close) and the slot
# stays taken until that job and its children end
slot_take() { exec {SLOT_FD}>> "$SLOTS_DIR/slot.$1"; flock "$SLOT_FD"; }
slot_close() { exec {SLOT_FD}>&-; SLOT_FD=; }

# spice DECK LOG: ngspice -b DECK > LOG in a slot; SPICE_S holds the seconds of the process alone
# (the wait for a slot left out). Its exit status is not read here: the callers judge the log
spice() {
  local t0
  slot_get; t0=$(date +%s)
  ngspice -b "$1" > "$2" 2>&1 || true
  SPICE_S=$(( $(date +%s) - t0 ))
  slot_put
}
