# Calibration bench: logic never left its unknown state

The first calibration bench released pd at 20 us, before the first clk_s rising edge at 50 us. ready never rose and the trim code stayed at 0 in every run.

Cause: the cosimulated logic takes its reset only at a clock edge while the reset is high (see the note on the reset at time zero), and pd had already fallen when the first edge came.

Fix: every testbench keeps pd high over the first clk_s rising edge (pd falls at 70 us), which benches/harness.inc states.
