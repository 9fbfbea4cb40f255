# SAR's first decision taken without the half unit

With the comparator fixed, the calibration bench at tt still ended 5 to 150 fF away from the nearest code. The gain stage's output at the first trial (code 32) lacked the half unit's half LSB, which appeared only one cycle later.

Cause: the half unit is driven in antiphase (to vref in s2, to vss in s1). Enabled just after clk_s rises, it sits at vss through that s1 and first moves charge in the s1 of the next cycle, while the trim bits, driven in phase, act at once. The first trial was therefore compared without the rounding offset, and a wrong most significant bit cannot be undone by the later steps.

Fix: the logic raises cal one cycle before the first trial.
