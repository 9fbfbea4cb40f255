# Open-loop gain read 20 dB low

The OTA bench closed the loop for DC through a 1 MH inductor and read 49 dB at 10 Hz.

Cause: at 10 Hz that inductor is 63 MOhm, which loaded the 7 GOhm output.

Fix: the bench uses 1 TH and reads the gain at 1 Hz (72 dB at tt).
