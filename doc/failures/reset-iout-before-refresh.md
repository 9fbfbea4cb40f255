# Reset test: iout off before the mirror's first refresh

Seen in the CI run of 1d0a571: logic_reset read 21, all 21 starts of the reset test, each with one bad
output, iout 0 where the test expected the rest current of 1 uA. Every other output in reset was right.

Cause: the test reads iout halfway through the power-on reset, before the first clk_s edge, and its
expectation was written for the output stage before the mirror's gate was held, when iout followed the hold
at every s2. Since f198d2b the mirror takes the hold only in the refresh window late in s1, so until the first
s1 ends the held gate has not been refreshed. On the transistors the held capacitor runs from the gate to vdd,
so the gate rises with the supply and the mirror is off; the model starts iout at 0 and updates it when s1
ends. The transistors agree: in the step bench's no-step run at tt (CI run of 085edd2, extracted output stage)
pd falls at 70 us, inside a clk_s high phase, and iout stays between -28 nA and +31 nA (edge spikes of the pd release) until the refresh
window opens about 4 us later; from there it takes the hold, 1.25 uA, well before that s1 ends.

Fix: the reset test (`benches/logic/reset_tb.sv`) expects iout at 0 halfway through the reset, as the
mirror is then, and checks the rest current 1 us after the first s1 ends, with the high-pass still in
reset. The datasheet's wake-up section says that iout is off until the first refresh.
