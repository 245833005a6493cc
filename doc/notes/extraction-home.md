# Every extraction failed in a clone run with HOME unset

The first clean-clone run of `.ci/run` with HOME unset stopped every extraction with "magic exited with -11" right after "Switching to BOX tool", so LVS, pex and every bench on a drawn cell gave no value.

Cause: Magic crashes at start-up when HOME is not set. With HOME pointing at an empty folder, the same `signoff extract signoff/quorx_tcap.toml` wrote its netlist.

Fix: `.ci/run` makes an empty HOME with mktemp when HOME is unset or missing.
