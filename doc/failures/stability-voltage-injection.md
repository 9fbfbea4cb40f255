# stability: loop gain from a voltage injection alone

Seen: in lowpass_l1 at tt the bench read |T| falling to 1.13 at 178 kHz, staying between 1.01 and 1.03 up
to 2 MHz and crossing 1 only at 3.7 MHz, where it reported 137 degrees. A folded cascode at 200 nA into
picofarads should cross near 0.2 MHz.

Cause: the bench joined the OTA input to the returned net through a series voltage source and took
T = -v(return) / v(inject). With Za the impedance into the OTA and Zr the one looking back, that ratio is
T (1 + Zr/Za) + Zr/Za, so it holds only where Za is far the larger. At the OTA gates this is true at low
frequency, but from about 1 MHz the gate capacitance against the return network leaves the ratio on a floor
(0.01 to 0.9 at 1 GHz, depending on the case) while T falls on. Where |T| is near 0.3, the voltage ratio
read the phase 1 to 6 degrees less lagging in the output stage, and up to 36 degrees less in the gain stage,
low-pass and high-pass at ss_cold. The margins it gave were off by up to 16 degrees (lowpass_l1 at ss_cold,
129.5 against 113.6).

The plateau itself is real. Voltage and current injection read the same |T| there within 2 %. In l1 the
low-pass output drives the high-pass's C1 (3.5 pF) straight into the high-pass summing node, and within the
high-pass loop's band that virtual ground looks like a resistor of about 1/gm of the high-pass OTA. The
low-pass loop gain therefore levels off near the ratio of the two OTAs' gm, which is close to 1 because the
OTAs are alike. With a plain 3.5 pF in place of the high-pass, the same loop crosses at 97 kHz with 89
degrees (tt). While |T| sits near 1 its phase stays between -15 and -65 degrees. gain_stage levels off in
the same way at ss_cold, which moves its crossover in s2 from 0.24 MHz (tt) to 2.4 MHz.

Fix: the bench now uses Tian's method (Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, 2001). One AC run drives the series source and gives the
voltage ratio Tv, a second drives a current source into the returned net and gives the ratio Ti of the
currents into the return side and into the OTA side, and T = (Tv Ti - 1) / (Tv + Ti + 2).

- Tv is still taken across the OTA's differential input, as in the note on the output returned to vcm.
- The current comes from ground. Returned to the OTA's other input, the injection is exact for the three
  nets at the break, but in charge_amp_s1 it drove the whole current into vhold, which is held on 1 pF
  with no DC path. The pair then swung in common mode, its gate capacitance to ground carried 0.7 % of the
  current the wrong way, and T started at 159 degrees.
- The 1 TH inductor that sets the operating point now runs from dc_from to the returned net. From the OTA
  input, as before, it closes a second loop around the OTA at low frequency, which the current run counts
  as input admittance. The known-answer test with capacitive feedback read -180 degrees at 1 Hz that way.
  The operating point is the same, because the series source joins both nets at DC.
- The margin is the worst over every crossing of |T| through 1, not the first one, since |T| can wander
  around 1 (three crossings in lowpass_l1 at tt and ss_cold).

The tests add a loop with 1 kOhm into the amplifier and 1 kOhm looking back, where the voltage ratio alone
reads 90 degrees against the true 52, the same through the bench script with 1 kOhm across an OTA's inputs,
and |T| crossing 1 three times with the worst crossing first and last.

The worst margin is now 69.3 degrees at tt, 69.1 at ss_cold and 70.2 at ff_hot, all in output_stage in s1
at 0.1 uA (schematic), against 70.5, 70.2 and 71.5 from the voltage ratio.
