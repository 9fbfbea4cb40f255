# Wake-up: first excited transfer railed the front end

Seen in the calibration bench at tt: gs_out - vcm at the end of s2 read +88 mV at 1.649 ms, -904 mV (the
rail) at 1.749 ms, -331 mV at 1.849 ms and +100 mV from 1.949 ms on, while ready rose at 1.650 ms. In the
chain bench the filter resets were released at that edge, and iout climbed from 1.07 to 1.46 uA and took
about 2 ms (scaled clocks) to return.

Cause: excitation started just after clk_s rose, so in that s1 only plate_p moved. plate_n had not been
at vref in the s2 before, and the whole of C0 times vref (3 pC against 2.5 pF) went into the integrator.
The low-pass and the high-pass were released into that transfer.

Fix:

- The logic arms excitation at a rising edge and starts it at the falling edge after it, so plate_n goes
  to vref in that s2 and the first transfer moves both plates.
- The low-pass reset is released and ready rises two edges later, once the gain stage has taken a
  whole transfer.
- The high-pass stays in reset, the hold following it, until the second clk_hp tick after ready, so
  that C1 takes up the low-pass's settled level instead of passing its step to iout.
- Wake-up is now measured on the bias current, the charge amplifier's output and the gain stage's
  output, each within half an LSB of its final value. The chain bench prints the largest departure of
  iout from its value at ready, until the step (wake_glitch_na).
