# Real-number model

The model in `rtl/model/` is one SystemVerilog module per block, each written as the block's charge
equation and updated on the phase edge where the block's switches open. It runs around the same
`rtl/control.sv` that the transistor benches run synthesised into XSPICE gates. It runs in Icarus Verilog, at real clocks (10 kHz, 1 kHz,
40 Hz) and at the scaled ones (10 kHz, 10 kHz, 400 Hz). Voltages are taken from vcm, charges in fF V.

| module | update | equation |
|---|---|---|
| charge_amp_model | rising s1 | ca = vcm + offset + G (dC exc + (code - 32) u + h cal), where G is the C-to-V gain, u the trim unit and h the antiphase half unit |
| gain_stage_model | sample at falling s1, update at rising s2 | y = (Cs x + (Cs + Cd) vos + (Cf/A0 + Cf - Cd) y') / (Cf + (Cf + Cs + Cd)/A0) |
| comparator_model | rising strb | cmp = polarity (gs - vcm - offset) > 0, held until the next strobe |
| lowpass_model | sample at falling l1, update at rising l2 | y = (Ci (1 + 1/A0) y' + Cin x + (Cin + Cd) vos) / (Ci + Cd + (Ci + Cin + Cd)/A0) |
| highpass_model | continuous, bleed at rising s2 after a tick | y = ((C1 + Cb) vos - C1 x - Q) / (Cb + (C1 + Cb)/A0) with Cb = Ci + Cr, because Cr sits across Ci between ticks, and a bleed removes Cr (vx - y) from Q and leaves Cb = Ci until s2 ends |
| output_stage_model | sample and mirror refresh at falling s1, update at rising s2 | n = n0 + g (x - vcm) + m (n' - n0), with g = (Cs/Cf)/L and m = ((Cf - Cd)/Cf)/L; iout = i0 + k gm (n - n0), taken from the n of the last update when s1 falls |

`canal_model` holds the phases (each 100 ns after its clock edge, as in clock_gen), the strobe (45 ns,
0.6 us after clk_s rises, during the search), the power-on reset and the blocks.

## Parameters

`python3 -m meas.model_params` makes them at the corner through the netlist that signoff hands the bench,
with the charge amplifier core and the output stage extracted.

- Capacitors of the filters and the hold are read from the netlist, with the wire loads between the same
  nets. These are on-chip ratios, which no corner moves. In the extracted output stage the hold's units
  are MIM devices between its labelled nets, and the extracted capacitances between the same nets count
  as wire loads.
- The damping capacitors of the gain stage and the hold are taken from each stage's settled gain, Cs over Cd
  with its finite-gain term, and not from the netlist. The junctions and overlaps of the switches on the
  damping plate, and in the extracted hold its wiring, follow the output as Cd does. On the schematics they
  added about 2 fF in the gain stage and 1 fF in the hold, which moved their gains by 0.8 % and 0.2 %. The
  gain stage is simulated alone at the sensor clock with its input held for four cycles at vcm + 50 mV and
  at vcm - 50 mV.
- Each OTA's DC gain and offset come from an operating point in its stage's own configuration: the gain
  stage, low-pass and high-pass OTAs as followers, and the hold in its own loop with the pass device.
- Whatever is set against an off-chip or absolute quantity is simulated at the corner: the C-to-V gain
  and offsets (cv_stage with its drivers and a 5 pF sensor), the trim unit and the half unit, vcm, the
  V-to-I's transconductance and rest current and the mirror's ratio (output_stage into the stimulator's
  diode, its current read by a 0 V source at node N's end of the resistor's 24 segments), and the
  comparator's offset and polarity.
- Held levels of the block simulations are read as the macro's step is read. n and the resistor's current
  are read as their mean over the last 20 us of s1, and iout over the last 20 us of the next s2, after the
  mirror's gate has taken them. Before the gate was held, early in s1 the hold's Cd took its charge from n
  through the pass device and iout carried it at four times its size while the resistor did not, so an
  average over a whole cycle read the mirror's ratio 0.6 % high.

## Bench

`python3 -m meas.model_bench` is the `model` bench of `signoff/canal.toml`. At real clocks it runs the model
once for each of 30 sine frequencies from 12 mHz to 60 Hz and fits iout over whole sensor cycles. The sine
starts at the high-pass release with a phase that leaves no start-up transient in a first-order high-pass
at the estimated corner. highpass_hz and lowpass_hz are the -3 dB points against the gain at 1 Hz,
interpolated in log-log, and flatness_db is the largest deviation from it between 0.1 and 5 Hz.

It runs no whole-macro transistor step, so a fault that moves a model figure reruns only the block
simulations and the model.

`python3 -m meas.step_bench` is the `step` bench. Beside its three transistor runs of `benches/step.sp`
(-200 fF, +400 fF and no step at 4.02 ms, calibration off) it makes the model's parameters from its own
block simulations at the same corner and runs the model's -200 fF step and a no-step run at the scaled
clocks. Each has its no-step run taken off, and error_pct compares the incremental current 100 sensor
cycles after the step. Nothing is shared with the model bench: each bench simulates its own parameters.

The output mirror's gate is held through both sensor edges and takes the pass gate late in s1, so iout
changes once a cycle when s1 ends. The transistor runs read iout at the end of s2, as its mean over the 20 us
before 1 us ahead of the next clk_s rising edge, because the held output rings from one solver step to the
next (`doc/failures/step-reading-ringing.md`). The model writes one point a cycle at that instant and is read
there. Both readings hold the same update as the earlier readings at the end of s1, when the mirror followed
the pass gate.

The model's own tests (`tests/test_model.py`) give each module a known answer: a gain of exactly 4, a
low-pass pole of 0.75 per cycle, the high-pass gain and one bleed, one trim code, the hold and the V-to-I,
and the comparator's offset.
