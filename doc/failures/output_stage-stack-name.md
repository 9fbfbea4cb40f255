# Output stage: the g line to xcg moved by a reused name

Seen in the first extraction with the filter capacitor xcio: g gained 0.17 fF to p, 0.15 fF to iout and 0.06 fF
to pc, and 2 fF to vdd, although nothing near g had been changed. DRC and LVS passed.

Cause: the new block in `layout/output_stage.py` named the via stack of xcio's top plate `stack`, the name that
the block before it had given to the x of the stack beside xcg. The gate resistor's g end, drawn after it,
runs its met2 from `stack` to the resistor, so that line started 40 um to the left, beside the spine and across
the rows. It was still g, so LVS matched.

Fix: xcio's stack is `filter_stack`. g's couplings are back at 0.159 fF to p, 0.092 fF to pc and 0.012 fF to iout,
as before xcio. The CI run of 8510b14, which carried the longer line, was stopped before its end.
