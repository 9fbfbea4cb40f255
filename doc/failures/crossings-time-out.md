# Crossings: benches timed out beside another run

Seen in `make crossings` while a CI run shared the machine: at six of the eight crossings the stability bench
printed "had not finished after 30 m" and gave no figure.

Cause: signoff's time-out of a bench is wall time (30 minutes unless the bench sets its own). The crossings ran
at the lowest priority beside the CI run, and with every crossing of a bench side by side each whole-macro
run gets a fraction of a core even on an idle machine.

Fix: `benches/crossings.toml` sets `patience = 2`, which doubles every bench's time-out for the crossings only,
and the crossings were rerun after the CI run had ended. No figure of a timed-out run was used.
