# Model: half unit added with the code's sign

Seen in the logic bench around the model: every SAR case inside the trim range ended one code low, with
a residual between -10.5 and -3.5 fF in place of at most half a unit. At 0 fF the search ended on code 31.

Cause: the model's default for the half unit was +3.5 fF, the same sign as a code step. In cv_stage the
half unit's line bh is driven in s2, like the zero group, while the code bits move in s1, so its charge
counts against the code. The block simulation gives it that sign too (trim_half_ff -3.60 fF against a
trim_unit_ff of +6.83 fF at tt).

Fix: the default is now -3.5 fF, and the model bench takes the value from the block simulation at each
corner. The logic bench then finds the nearest code in all 44 offset cases.
