# gibbous-canal: semicircular-canal processor

An analog macro in SKY130 at 1.8 V for an implantable vestibular prosthesis. It reads a differential
capacitive rotation sensor and sources the stimulator's reference current: 1 uA at rest and 2.5 nA per fF of
sensor imbalance. The canal's band (35 mHz to 21 Hz at real clocks) comes from switched-capacitor poles, each
a capacitor ratio times its own clock, so the corners do not move with process. A 6-bit SAR trims the front
end's offset at every wake-up. Every circuit is a hand-written ngspice netlist on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po (the clock generator also uses sky130_fd_sc_hd cells), and the control
logic is SystemVerilog, cosimulated in ngspice through d_cosim and Icarus Verilog.

```
 vref  clk_s  clk_lp  clk_hp   pd  cal_en
   |     |      |       |       |    |
   |   +-v------v-------v-------v----v--+       +---------------------------------+
   |   | clock_gen                      |<------| control (rtl/control.sv)        |
   |   | non-overlapping phases, strobe |------>| wake-up, 6-bit SAR, clk_hp tick |
   |   +--------------------------------+       +---------------------------------+
   v        phases to every stage                    ^ cmp           trim, excite, resets, ready
 plate_p <--+ +-------------+   +------------+   +---+------+   +----------+   +------------------+
 plate_n <--+-| charge_amp  |-->| gain_stage |-->| lowpass  |-->| highpass |-->| output_stage     |--> iout
 com ------>  | CFB, trim   |   | x4         | | | 21 Hz    |   | 35 mHz   |   | hold, V-to-I, x4 |
              +-------------+   +------------+ | +----------+   +----------+   +------------------+
                                               +-> comparator (StrongARM)
 bias: beta multiplier with start-up and power-down, one current per OTA, vcm follower
```

## Results

Figures from single benches run through `signoff sim` (and, where the table says so, from the first CI run,
which was stopped before it finished), at the corners of the specification (tt; ss, 1.62 V, 0 C, resistors
and capacitors high; ff, 1.98 V, 70 C, resistors and capacitors low). The trim figures are from the extracted
charge amplifier core (see `doc/layout.md`). The others are from the schematic with estimated wire loads and
were taken before the core was drawn. Whole-chain runs use scaled clocks
(clk_lp = clk_s = 10 kHz, clk_hp = 400 Hz).

| row | limit | figure | corners | run |
|---|---|---|---|---|
| residual_offset | at most 25 fF | 36 fF nominal at tt, up to 113 fF (tt), 104 fF (ss_cold), 207 fF (ff_hot) over 10 mismatch samples: **missed, pending** | tt, ss_cold, ff_hot | calibration, in the CI run of `signoff run` |
| offset_untrimmed (printed) | | -19 to 77 fF over the tt samples | tt | calibration, dev run |
| wakeup | at most 3 ms | 1.68 ms | tt, ss_cold | calibration, in the CI run |
| trim_lsb | at most 8 fF | 7.36 fF worst, extracted core | tt at 1.62/1.98 V, 0/70 C | trim, `signoff sim ... trim --corner tt` |
| trim_range | at least 200 fF | 207.1 fF worst, extracted core | tt at 1.62/1.98 V, 0/70 C | trim, same run |
| cv_gain (signoff/charge_amp.toml) | 0.20 to 0.285 mV/fF | 0.2132 to 0.2698 mV/fF, extracted core | tt, ss_cold, ff_hot | gain, `signoff run signoff/charge_amp.toml` |
| active_current | at most 20 uA | 8.9 uA | tt | chain, dev run before R was retuned from 1.2 to 1.14 MOhm |
| powerdown_current | at most 200 nA | 5.2 nA | ff_hot | powerdown, dev run |
| phase_margin | at least 60 deg | 69.1 deg worst of 17 loops (output stage in s1 at 0.1 uA, ss_cold), by voltage and current injection | tt, ss_cold, ff_hot | stability, `signoff sim ... stability` at each corner |
| bias_startup | at most 3 ms | 0.90 ms (slow supply ramp), 0.008 ms (pd release) | tt, ss_cold, ff_hot | startup, dev runs |
| chain_function | 1.875 to 3.125 nA/fF | 2.27 nA/fF | tt | chain, dev run before R was retuned (R sets the gain, so the figure moves by about +5 %) |
| rest_current (printed) | | 1.05 uA | tt | chain, same run |
| iout when ready rises | | 1.04 uA | tt | chain, same run |
| gain_untrimmed | 1.875 to 3.125 nA/fF | not measured to the end in this session: each step run (13.7 ms, two side by side) outlasted its 30 minute limit on the loaded machine, which is now 90 minutes. From the chain run and the kit's R and MIM corners we expect about 2.39 (tt), 1.9 to 2.0 (ss_cold) and 2.9 to 3.1 (ff_hot) | tt, ss_cold, ff_hot | step |
| cap_ratio | at most 200 | 180 | tt | ratios |

The rows of the real-number model and the logic's own bench and flow are not built yet and are listed in
`signoff/pending`, which CI prints.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 0.6 V plate-drive reference |
| clk_s | input | sensor clock, 10 kHz, 50 % duty |
| clk_lp | input | low-pass clock, 1 kHz (10 kHz scaled), rising edges with clk_s |
| clk_hp | input | high-pass clock, 40 Hz (400 Hz scaled), any phase |
| pd | input | power-down when high; also the logic's reset |
| cal_en | input | calibrate at wake-up when high, else trim stays at its zero code |
| plate_p, plate_n | output | sensor plate drives, switched between vss and vref |
| com | input | sensor common plate, the charge amplifier's virtual ground |
| iout | output | reference current into the stimulator, 0 to 2 uA |
| ready | output | high when wake-up and calibration are done |

## Operation

After pd falls the bias and OTAs settle for four sensor cycles while the hold follows the high-pass stage in
reset, so iout sits at its rest. With cal_en high the SAR then tries bits 5 to 0, two sensor cycles each, with
the plates static and the trim drivers running. A half-unit capacitor driven in antiphase during the search
makes it round to the nearest code. The comparator strobes only during the search, for 35 to 55 ns
about 0.6 us after clk_s rises, and the logic takes its decision at the strobe's falling edge.

Excitation is armed at the clk_s rising edge of the last decision and starts at the falling edge after it, so
plate_n is at vref before the first transfer and that transfer moves both plates. Two rising edges later the
low-pass is released and ready rises, about 1.8 ms after pd falls. The high-pass stays in reset, with the hold
following it, until the second synchronised clk_hp tick after ready (50 ms at real clocks, 5 ms scaled), so
iout leaves its rest only with signal. The hold is refreshed in every sensor cycle, and only the high-pass
bleed runs on clk_hp. With cal_en low the same sequence starts at the fourth edge, with the trim at its zero
code.

Note for testbenches: pd must stay high over the first clk_s rising edge. The cosimulated logic misses a reset
that is already high at time zero and takes it at that edge instead.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE file per block, and `canal.spice`, the top level that benches include |
| rtl/control.sv | the control logic |
| benches/ | ngspice testbenches of the sign-off configurations, `crossings.toml` for the crossings outside CI; `benches/dev/` holds block characterisation benches |
| meas/ | measurement code used by the benches' scripts, with tests in `tests/` |
| layout/ | the klayout.db script of the charge amplifier core, and the script of its picture |
| signoff/ | `canal.toml`, the locked limits `canal.limits.toml`, `charge_amp.toml` for the drawn core, and `pending` |
| doc/ | design review, layout note, figures at the crossings (`crossings.md`, generated), high-pass leakage estimate, and notes on each design failure met (`doc/failures/`) |

## Running

`signoff` is a tool this project needs: it runs the benches at every corner and judges every row of the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything failing is on the pending list.

- Whole macro at typical, printing its figures: `make typical` (about 20 minutes on one core).
- Tests of the measurement code: `make test`.
- Each bench at the crossings of the specification's ranges that CI does not run (`benches/crossings.toml`):
  `make crossings`, or `make crossings BENCHES="trim startup"` for some of them. It writes `doc/crossings.md`.
- The whole sign-off: `make signoff`, or `.ci/run`, which installs what it uses, runs the tests, builds the
  logic for cosimulation, runs `signoff run` on each configuration and prints `signoff/pending`.

## Run time

No whole sign-off run finished in this session. The first one was stopped after 55 minutes on 8 cores: the
33 calibration runs had taken 30 minutes, and the trim runs had stalled under the KLU solver, which the trim
deck now turns off. From the single runs above we expect a whole run to take 45 to 60 minutes on 8 cores, with
the six step runs (about 20 minutes each) and the chain run on the critical path. That is more than the 30
minutes we aim at.
