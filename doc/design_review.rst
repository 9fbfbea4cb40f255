Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They read the
specification and the plan, worked concrete cases through it by hand and against the kit's model
files, and reported only faults that they could show. A second reading of the plan later added three
cases (rows 12 to 14). After the first landing the design was read again from its netlists, the CI
run's waveforms and reruns of one calibration sample with other solver settings, and the revised plan was
read by a fresh reviewer. Rows 15 to 22 come from that review. Rows 20 and 21 were found in the plan of the
real-number model and the logic's reset test before they were built. Rows 23 to 28 come from a reading of the
model and logic landing (a CI run on a clean clone of cfdd7c3, its step and calibration waveforms, and a
profiled rerun of a step deck), and rows 26 to 28 from a fresh reviewer's reading of the revised plan. Each row gives the failing case, how much
it matters, what was changed, and the testbench or run that now covers it. Rows 23 to 28 were run in
the CI run of f946179: every row is met, iout_ripple (row 23) at 5.2 to 7.7 nA, the Miller fault of row 28
is caught (phase_margin 51.31 deg at tt), and the run took 35.6 minutes (row 24).

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The hold OTA sank the V-to-I resistor's current. Its closed-loop output resistance
       (about 0.5 MOhm at 7 uS) sat in series with R = 1.2 MOhm, so the gain came out about 30 % low,
       and at +400 fF the OTA had to sink its whole tail.
     - gain rows and model agreement missed
     - The hold and the V-to-I share one loop in output_stage. The OTA drives the pass device, the
       hold's feedback capacitors return from node N, and no OTA output carries R's current.
     - step (+200 fF and +400 fF, every corner), chain (tt)
   * - 2
     - The V-to-I loop had two high-impedance poles, the pass gate and node N, and about 10 degrees of
       margin. Crossover rises with iout because the pass device's gm does.
     - phase margin, oscillation
     - Miller compensation from the pass gate to N.
     - stability, output_stage at iout of 0.1, 1 and 2 uA
   * - 3
     - A loop broken at the OTA's inverting input puts the series source outside the V-to-I loop,
       whose feedback returns to the non-inverting input through the inverting pass device.
     - margin missed unnoticed
     - Every loop is broken at the input to which its feedback returns.
     - stability; its measurement passes known-answer tests closed through either input
       (tests/test_loop.py, tests/test_stability_bench.py)
   * - 4
     - A closing compare cannot pick the nearer code, because after bit 0 the SAR already knows the
       sign at both neighbouring codes. The residual spans a whole LSB.
     - residual offset margin, stretch row
     - A half-unit capacitor is driven in antiphase while the search runs, so the search rounds to the
       nearest code. The closing compare is dropped.
     - calibration (10 mismatch samples at each corner)
   * - 5
     - The untrimmed gain window was empty with CFB built of ten plates, because the plates' width bias
       moves the gain the same way as R at ff_hot.
     - gain_untrimmed missed at a corner
     - CFB is one MIM plate. R is tuned last, to land tt between 2.36 and 2.41 nA/fF at the sample
       point.
     - step at every corner
   * - 6
     - Leakage into the high-pass summing node is multiplied by the 1/(f Cr) bleed, about 240 nA of iout
       at 70 C for 20 fA, and a 15 ms run cannot show it.
     - wrong rest current at 70 C on silicon
     - Cr of at least 25 fF, switch junctions on the node balanced between n+ and p+, and the offset
       estimated from a DC operating point.
     - doc/highpass-leakage.md (37 C and 70 C)
   * - 7
     - After wake-up the hold was written only at the first clk_hp tick, so for up to 24 ms after ready
       the stimulator got any current between 0 and 2 uA.
     - function broken at every wake-up
     - The hold refreshes every sensor cycle (see also row 13). iout is off in power-down.
     - chain prints iout when ready rises
   * - 8
     - Comparator kickback dips the gain stage's output about 100 mV and vcm about 8 mV, which can
       become twice the comparator's share of the offset budget.
     - residual offset likely missed
     - Both comparator inputs are sampled onto equal capacitors just before the strobe, and the
       comparator is idle outside the search.
     - calibration
   * - 9
     - With truncation the residual budget was 17 to 18.5 fF at ss_cold, not 12 fF.
     - margin
     - With row 4, 4.3 + 3.3 + 3 + 1.8 = 12.4 fF.
     - calibration
   * - 10
     - Six bits of MIM cannot hold LSB at most 8 fF at the high-capacitance corner and reach 200 fF at
       the low one, since MIM moves about +23 % and -20 % against the off-chip sensor.
     - stated design value unreachable at process corners
     - The trim rows bind at typical process over supply and temperature. Stretch rows print the
       process corners.
     - trim (tt at 1.62 and 1.98 V, 0 and 70 C), trim_lsb_corners, trim_range_corners
   * - 11
     - R times CFB spreads the untrimmed gain by x0.80 to x1.29 at the corners and about x0.77 to x1.35
       at the passive crossings.
     - crossings miss gain_untrimmed
     - No fix inside the specification's blocks. Centring (row 5) meets the corners.
     - step; the crossings are run once outside CI and listed where they miss
   * - 12
     - At iout = 0.1 uA (dC = -360 fF) the pass device's gm is a tenth of its value at rest, and with
       beta gm1 = 2 uS the output loop's margin falls to about -21 degrees while the bench looked only at
       1 and 2 uA.
     - oscillation at low output current
     - The output loop is judged at 0.1 uA too. The hold's OTA is sized small, and a capacitor from the
       summing node to vcm lowers beta in the hold phase.
     - stability, output_stage at 0.1, 1 and 2 uA in both phases
   * - 13
     - A hold updated at the 40 Hz tick adds a sinc droop of 2.1 dB at 15 Hz to the low-pass's 1.8 dB,
       putting the response's -3 dB point near 13 Hz, and aliases a 38 Hz input to 2 Hz.
     - low-pass corner and band missed, alias in band
     - The hold updates every sensor cycle. Only Cr runs on clk_hp. lowpass_hz is to be read at iout
       in the model.
     - chain (the hold follows every cycle); model rows, not built yet
   * - 14
     - With the supply ramped while pd is low, nothing reset the control logic, which could power up
       finished with ready high and any trim code.
     - ready without calibration
     - pd is the logic's asynchronous reset, and a power-on reset in clock_gen acts like pd high.
     - benches/dev/clock_gen_por.sp (supply ramp with pd low, and a drop-out); the logic's own
       reset test from random register states is not built yet
   * - 15
     - In the calibration run at tt, sample 1, the StrongARM's regenerated state swapped within one
       accepted step while its inputs and clocks were static (da from 1.80 to 0.17 V in 6.4 ns, then
       alternating ringing). Four of 13 decisions swapped about 1.1 us into the 1.17 us strobe. A
       comparator bench later showed the evaluation itself landing on either state when the latch
       discharged and regenerated within one solver step.
     - residual offset missed at most samples, for a reason outside the circuit
     - A strobe of about 50 ns. The SR latch holds the decision and the logic takes it at the strobe's
       falling edge. The StrongARM's tail turns on through an RC of about 5 ns, so the solver follows
       the discharge, and 20 fF on each latch node keeps the regeneration longer than its steps.
     - comparator (against a 1 ns maximum-step run and the input's sign, 10 samples at tt, and ss_cold
       at 1.98 V); calibration at 30 samples
   * - 16
     - gs_out - vcm railed at the first excited transfer (-904 mV at 1.749 ms) because only one plate
       moved, and the filters were released into it. iout rose from 1.07 to 1.46 uA at every wake-up,
       and wake-up was measured as ready plus one cycle.
     - a 0.4 uA stimulator transient at every wake-up
     - Excitation is armed at a rising edge and starts at the falling edge after it, so the first
       transfer moves both plates. The low-pass is released and ready rises two edges later. Wake-up
       is measured on the bias current, the C-to-V output and the gain stage's output.
     - calibration (wakeup_ms from the nodes); chain (wake_glitch_na)
   * - 17
     - Released together, the low-pass's step to its settled level (0.96 mV/fF times the residual)
       passes the high-pass and decays with its 4.5 s time constant: 31 nA at a 12.4 fF residual.
     - a seconds-long shift of iout after wake-up, unseen by the bench
     - The high-pass stays in reset, the hold following it, until the second clk_hp tick after ready.
       The glitch is judged against iout at ready, until the step, which now comes after the release.
     - chain (wake_glitch_na, a row of the project's own at 20 nA)
   * - 18
     - Untrimmed steps at tt read 2.58 nA/fF at -200 fF and 2.43 at +200 fF, because iout drifted by
       -11.8 nA over the 100-cycle window with no step.
     - gain rows judged on a drift, centring off by 2 to 3 %
     - The step bench runs -200 fF, +400 fF and no step side by side and takes the no-step change off
       each step's. R is then centred between the slow and the fast corner.
     - step at every corner
   * - 19
     - In lowpass_l1 at tt, |T| fell to 1.13 at 178 kHz, stayed near 1 up to 2 MHz and crossed 1 at
       4.5 MHz, where voltage injection alone reported 137 degrees.
     - phase margins of the filter loops not trustworthy
     - Loop gain by voltage and current injection at one break (Tian's method), with a known-answer
       case where voltage injection alone is wrong, and the margin taken at the worst crossing. The
       plateau turned out to be real: in l1 the low-pass drives the high-pass's C1 into a summing
       node that looks like 1/gm, and the loop's phase stays between -15 and -65 degrees there.
     - stability (every loop at tt, ss_cold and ff_hot); tests/test_loop.py
   * - 20
     - The model took CFB's drawn size from the netlist, but CFB is set against the off-chip sensor. It
       is 2499 fF at tt, 2802 fF at ss_cold (capacitors high) and 2212 fF at ff_hot (capacitors low), so
       the transistors would read x0.892 and x1.130 of such a model.
     - model_agreement missed by 11 to 12 % at the slow and fast corners
     - Ratios of on-chip capacitors (the filters and the hold) are read from the netlist. The C-to-V
       gain, the trim step, the V-to-I's transconductance and rest current and the mirror's ratio are
       simulated at the corner through the netlist under test, with the extracted core
       (meas/model_params.py).
     - step (error_pct at every corner: the model's -200 fF step against the step bench's own
       transistor run of it, parameters simulated in the same bench)
   * - 21
     - A reset test from random 0/1 register states passes a deleted reset assignment. trim then holds a
       known value (code 17, say), so no output is unknown, while silicon with cal_en low keeps about
       -105 fF of offset.
     - the logic's reset row passes a missing reset
     - The reset test starts from unknown (X) states and from 20 random ones, with pd low and the
       power-on reset acting, and counts every output that is unknown or not at its reset value.
     - logic (unknown_outputs); the fault tests/faults/trim_reset_dropped.patch
   * - 22
     - Bit 0 of the trim array was a 6.99 fF unit against the 8 fF LSB limit, and a bit line under the
       com mesh would add an estimated 1.9 to 3 fF to it and to the half unit. The schematic's MIM model
       has no parasitics, so only the drawn core shows it.
     - trim_lsb met on the schematic, missed on the drawn core
     - Each unit reaches com through one via3 and a short stub into a strip shared by two columns, with
       a vss track between the strip and the bit tracks, so every bit line sees about 0.21 fF per unit.
       The units were shrunk to 1.67 um (half unit 1.14 um) after the first extraction gave 8.07 fF at
       1.62 V and 0 C. trim, calibration and every other bench that holds charge_amp simulate the
       extracted core.
     - trim (extracted, tt over supply and temperature); calibration (extracted, 30 samples);
       signoff/charge_amp.toml (DRC, LVS, cv_gain)
   * - 23
     - Step bench, tt, no-step run of cfdd7c3: iout jumped to 6.7 uA for about 0.4 us at each s2 and to
       3.7 uA at each s1, and dipped to -0.45 uA. The cycle's mean sat 14 nA above the held value that
       every bench read (1046.6 nA). No row saw it.
     - a stimulator that samples its reference during an update stimulates at several times its
       intended amplitude
     - The output mirror's gate is held on its own capacitor across both edges (rows 26 and 27). iout is
       read at the end of s2, where the stimulator sees the held value, and the project row iout_ripple
       bounds every time point of a cycle against it. On the extracted stage the edges still kicked iout
       through its wiring (62.9 to 83.6 nA), so its line is shorter and 0.5 pF to vss filters it
       (doc/failures/iout-edge-kick.md).
     - step (iout_ripple, the no-step run's last ten cycles, every corner; rest_cycle_mean_ua printed
       beside rest_ua)
   * - 24
     - CI of cfdd7c3 took about 70 minutes on 8 cores. The model bench repeated six of the step bench's
       whole-macro runs, and the low-pass fault on lp_corner reran them in two waves.
     - CI above the 40-minute bar
     - The locked limits read model_agreement from the step bench (step.error_pct), which runs the model's
       step beside its transistor runs. The model bench keeps the real-clock response and runs no
       transistor step. The logic runs as XSPICE gates synthesised from its RTL, so the step runs can take
       trtol 7 (doc/failures/ci-run-time.md).
     - CI time written in the README
   * - 25
     - Calibration, ss_cold sample 4 of cfdd7c3: the gain-stage offset rang by 3.5 uV peak to peak over
       the last 20 us of s2, and the bias copy read once a cycle landed on switching transients of about
       3 nA and set wakeup_ms (1.88 to 1.93 ms).
     - calibration readings open, wakeup pessimistic by up to 0.15 ms
     - Every held quantity of the calibration bench is a window mean: the gain-stage offset and ca over
       the last 20 us of their phase, the bias copy over each whole sensor cycle (meas/calibration.py).
     - calibration (every corner, 10 samples each)
   * - 26
     - A mirror gate held only in s2 still follows p through s1. At s1 the damping capacitor joins node N
       holding about -225 fC where N at rest needs +150 fC, so the pass device delivers 375 fC each cycle,
       which the x4 mirror copies as 15 nA of mean.
     - ripple budget missed by more than 100 times
     - g is held on 1.8 pF across both edges and refreshed through a transmission gate with dummies and
       200 kOhm while rf is high, from 3.6 to 5.1 us into s1 until s1 ends (clock_gen, an RC delay of its
       own). The mirror's cascode has its own gate line, because vbc carried the s1 edge into iout
       (doc/failures/output_stage-held-gate.md).
     - step (iout_ripple, every corner); stability (the s1 cases with the refresh closed)
   * - 27
     - In power-down clock_gen holds s1 low and s2 high. A refresh switch open in s2 would leave g floating
       at its rest while the pull-up takes p to vdd, and iout would stay near 1 uA for milliseconds.
     - powerdown_current_cold missed about five times
     - rf is forced high while pd is high (clock_gen), so the pass gate's pull-up turns the mirror off
       through the refresh switch. g has no pull-up of its own.
     - powerdown, powerdown_current_cold
   * - 28
     - A fault in a drawn block patched in its schematic alone either breaks LVS or leaves the extraction,
       and so the figure, unmoved.
     - a fault caught by a broken run, or missed
     - The Miller fault patches layout/output_stage.py and cells/output_stage.spice alike, with
       build = "make layout", and every bench that holds the output stage simulates its extraction.
     - the fault check (phase_margin)
   * - 29
     - Step bench, ss, 70 C, 1.62 V, passives high: gain 1.852 nA/fF, limit 1.875. R was centred on
       ss_cold and ff_hot.
     - gain_untrimmed missed
     - R 1.19 to 1.15 MOhm, centred on both extremes
     - step at ss_hot_lv and ff_cold_hv (make crossings)
