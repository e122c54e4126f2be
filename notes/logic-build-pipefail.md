# logic: build script failed on a good library

Seen: scripts/build_logic.sh stopped with "bist_wrap.so has no Cosim_setup" although
`nm -D` listed `T Cosim_setup`.

Cause: under `set -o pipefail`, `nm ... | grep -q` fails when grep exits at the first match
and nm then dies of SIGPIPE.

Fix: the symbol list is read into a variable first and grep reads that.
