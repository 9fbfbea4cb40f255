# Pending list: a row under a key that signoff does not read

Seen in the CI runs of 1d0a571 and 1e3bb2b: `canal` ended SIGNOFF FAIL on iout_ripple although
`signoff/pending` listed it. The row's key was `iout_ripple`; signoff reads a row of its own only under
NAME:CHECK or NAME:CHECK:ITEM, and treats any other key as the project's own.

Fix: the key is `canal:spec:iout_ripple`. `signoff run signoff/canal.toml --only =spec --items=iout_ripple`
on 417dd2c then printed the row as open, with the same figures.
