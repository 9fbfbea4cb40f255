# gibbous-canal: semicircular-canal processor

An analog macro in SKY130 at 1.8 V for an implantable vestibular prosthesis. It reads a differential
capacitive rotation sensor and sources the stimulator's reference current: 1 uA at rest and 2.5 nA per fF of
sensor imbalance. The canal's band (35 mHz to 21 Hz at real clocks) comes from switched-capacitor poles, each
a capacitor ratio times its own clock, so the corners do not move with process. A 6-bit SAR trims the front
end's offset at every wake-up. Every circuit is a hand-written ngspice netlist on the kit's nfet_01v8,
pfet_01v8, cap_mim_m3_1 and res_high_po (the clock generator also uses sky130_fd_sc_hd cells), and the control
logic is SystemVerilog, simulated in ngspice as XSPICE gates that Yosys synthesises from it, and taken
through the kit's stock OpenROAD flow. A real-number SystemVerilog model of every block runs around the same logic in Icarus
Verilog, with its parameters from block simulations at each corner. The datasheet is `doc/datasheet.md`.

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

Every figure below comes from one run of `.ci/run` on a clean clone of commit d39b6f8 with an empty HOME
(2026-12-24, 89.1 minutes on 8 cores, see Run time), at the corners of the specification (tt; ss_cold: ss,
1.62 V, 0 C, resistors and capacitors high; ff_hot: ff, 1.98 V, 70 C, resistors and capacitors low). It ended
SIGNOFF PASS for `canal`, `charge_amp` and `output_stage`, with every row met and all five faults caught. The
charge amplifier core and the output stage are simulated from their extracted layouts in every bench that
holds them, and the control logic as XSPICE gates synthesised from its RTL; the other blocks are schematics
with estimated wire loads, so signoff marks the rows "met on the schematic". Whole-chain runs use scaled clocks (clk_lp = clk_s = 10 kHz, clk_hp = 400 Hz).

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| residual_offset | at most 25 fF | 6.40 fF worst of 30 mismatch samples (ff_hot sample 3), 0.11 fF least | tt, ss_cold, ff_hot | calibration |
| offset_untrimmed (printed) | | -77.3 to 82.0 fF over the 30 samples | tt, ss_cold, ff_hot | calibration |
| wakeup | at most 3 ms | 1.78 ms worst (tt), from the settling of the bias current, the C-to-V and the gain-of-4 outputs, each read as a window mean | tt, ss_cold, ff_hot | calibration |
| trim_lsb | at most 8 fF | 7.17 fF worst (1.98 V, 70 C), read as each cycle's mean over its last 24.8 us | tt at 1.62/1.98 V, 0/70 C | trim |
| trim_range | at least 200 fF | 211.6 fF worst (1.98 V, 0 C) | tt at 1.62/1.98 V, 0/70 C | trim |
| trim_lsb_corners, trim_range_corners (printed) | | 8.41 fF at ss_cold, 172.2 fF at ff_hot | tt, ss_cold, ff_hot | trim |
| active_current | at most 20 uA | 9.23 uA | tt | chain |
| powerdown_current | at most 200 nA | 3.54 nA | ff_hot | powerdown |
| phase_margin | at least 60 deg | 77.26 deg worst of 17 loops (output stage in s1 at 1 uA, ff_hot), by voltage and current injection | tt, ss_cold, ff_hot | stability |
| bias_startup | at most 3 ms | 0.90 ms (slow supply ramp, ss_cold), 0.005 ms (pd release) | tt, ss_cold, ff_hot | startup |
| gain_untrimmed | 1.875 to 3.125 nA/fF | 1.968 to 1.970 (ss_cold), 2.382 to 2.394 (tt), 2.969 (ff_hot), at -200 and +400 fF less a no-step run, iout read as its mean over the end of s2 | tt, ss_cold, ff_hot | step |
| chain_function | 1.875 to 3.125 nA/fF | 2.394 nA/fF | tt | chain |
| rest_current (printed) | | 1.178 uA | tt | chain |
| cap_ratio | at most 200 | 180 | tt | ratios |
| hp_corner | 0.025 to 0.05 Hz | 0.03514 to 0.03515 Hz, model at real clocks | tt, ss_cold, ff_hot | model |
| lp_corner | 15 to 30 Hz | 21.04 Hz, read at iout with the hold, model at real clocks | tt, ss_cold, ff_hot | model |
| band_flatness | at most 1 dB | 0.494 dB over 0.1 to 5 Hz, model at real clocks | tt, ss_cold, ff_hot | model |
| model_agreement | at most 3 % | 0.455 % (tt), 0.275 % (ss_cold), 0.156 % (ff_hot): the model's -200 fF step against the step bench's transistor run of it, parameters simulated in the same bench | tt, ss_cold, ff_hot | step |
| logic_bench, logic_reset | 0 | 0 failed checks over 48 cases; 0 unknown or wrong outputs from X and 20 random starts, iout off in reset and at rest after the first refresh, RTL in Icarus | one run | logic |
| flow_violations, _setup_slack, _hold_slack, _derate | 0, at least 0, at least 0, at least 5 % | 0 violations, 9.158 ns, 0.0723 ns (fast corner), 5 %, routed logic | slow and fast Liberty | flow |
| cv_gain (charge_amp) | 0.20 to 0.285 mV/fF | 0.213 (ss_cold) to 0.270 (ff_hot) mV/fF; DRC clean in KLayout and Magic, LVS matched, 624.5 fF of wiring, 8964 um2 | tt, ss_cold, ff_hot | gain, `signoff/charge_amp.toml` |
| mirror_ratio (output_stage) | 3.96 to 4.04 | 4.0250 worst (ff_hot, gate held in s2), 4.0000 in s1; DRC clean, LVS matched (108 devices), 1125 fF of wiring, 17738 um2 | tt, ss_cold, ff_hot | mirror, `signoff/output_stage.toml` |

Rows of the project's own configuration, from the same run:

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| wake_glitch | at most 20 nA | 0.59 nA, from ready (1.85 ms, iout 1.177 uA) until the step | tt | chain |
| iout_ripple | at most 20 nA | 6.52 nA (tt), 5.29 nA (ss_cold), 7.76 nA (ff_hot), every time point of the no-step run's last ten cycles | tt, ss_cold, ff_hot | step |
| rest_cycle_mean (printed) | | 1.180 uA (tt), 1.055 (ss_cold), 1.353 and 1.355 (ff_hot), against held values of 1.179, 1.054, and 1.352 and 1.354 uA | tt, ss_cold, ff_hot | step |
| comparator_decision, _mismatch, _high_supply | 0 | 0 decisions that differ from a 1 ns maximum-step run, at each corner, 10 samples at tt, and ss_cold at 1.98 V | tt, ss_cold, ff_hot | comparator |
| comparator_reference, comparator_hold | 0 | 0 | tt, ss_cold, ff_hot | comparator |
| powerdown_current_cold | at most 200 nA | 1.02 nA | ss_cold at 1.98 V | powerdown |

All five planted faults were caught in that run: the output stage's Miller capacitor returned to vdd, in its
layout script and schematic alike (phase_margin 52.02 deg at tt), a second unit drawn in the low-pass damping
capacitor (lp_corner of the model, 39.34 Hz at every corner), the SAR keeping a rejected bit (logic_bench, 41
failed checks), the trim's reset assignment deleted (logic_reset, 20 wrong outputs), and a trim unit moved to
the neighbouring bit in the layout script (LVS of `charge_amp`).
The model's parameters come from block simulations in the same run, on the extracted core and output stage and
the other blocks' schematics (`doc/model.md`), and the figures of the model rows are the model's.

Each block's shortest bench was also run once at the eight crossings that CI does not reach (`make crossings`,
`doc/crossings.md`, extracted core and output stage). The stability, powerdown and step benches ran on the
circuit of d39b6f8. ota_ac, startup, comparator, calibration and trim, which hold no output stage, ran while
only R of the output stage differed from it. The untrimmed gain is lowest with ss at 70 C and 1.62 V and
highest with ff at 0 C and 1.98 V, each with its own passives, and R is centred between them: 1.903 and 3.081
nA/fF, about 1.5 % inside the window. It misses at the four passive crossings (1.78 to 3.29 nA/fF), and the
trim LSB and reach miss at the capacitor corners, as expected from R times CFB and the on-chip capacitors
against the off-chip sensor. Both are listed in `signoff/pending`.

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
| iout | output | reference current into the stimulator, 0 to 2 uA at tt (1 uA at rest plus 2.5 nA per fF), up to 2.57 uA at ff_hot after +400 fF, and up to 4.6 uA for about 70 us during wake-up before ready (ff_hot; step bench of the CI run of d39b6f8, extracted core and output stage) |
| ready | output | high when wake-up and calibration are done |

## Operation

After pd falls the bias and OTAs settle for four sensor cycles while the hold follows the high-pass stage in
reset. iout reaches its rest within 0.3 ms and rises well above it before that (the iout pin above). With cal_en high the SAR then tries bits 5 to 0, two sensor cycles each, with
the plates static and the trim drivers running. A half-unit capacitor driven in antiphase during the search
makes it round to the nearest code. The comparator strobes only during the search, for 35 to 55 ns
about 0.6 us after clk_s rises, and the logic takes its decision at the strobe's falling edge.

Excitation is armed at the clk_s rising edge of the last decision and starts at the falling edge after it, so
plate_n is at vref before the first transfer and that transfer moves both plates. Two rising edges later the
low-pass is released and ready rises, about 1.8 ms after pd falls. The high-pass stays in reset, with the hold
following it, until the second synchronised clk_hp tick after ready (50 ms at real clocks, 5 ms scaled), so
iout leaves its rest only with signal. The hold is refreshed in every sensor cycle, and only the high-pass
bleed runs on clk_hp. The output mirror's gate is held on its own capacitor through both sensor edges and
takes the hold's pass gate late in s1, so iout changes once a cycle when s1 ends and holds through the
hold's update. Every bench reads iout at the end of s2, where the stimulator sees the held value. With cal_en low the same sequence starts at the fourth edge, with the trim at its zero
code.

Note for testbenches: the logic's flops are reset while pd is high, so pd should start high, as at power-up.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE file per block, and `canal.spice`, the top level that benches include |
| rtl/control.sv | the control logic, and `rtl/xspice.py`, which writes Yosys's netlist of it as XSPICE gates for the transistor benches |
| rtl/model/ | the real-number model, one module per block, and `canal_model.sv` around control (`doc/model.md`) |
| benches/ | ngspice testbenches of the sign-off configurations, `crossings.toml` for the crossings outside CI; `benches/model/` holds the model's block decks and Icarus testbenches, `benches/logic/` the logic's self-checking bench and reset test, and `benches/dev/` block characterisation benches |
| flow/ | the stock OpenROAD flow of control: `run.sh`, its config.mk, SDC and per-corner slack report (`doc/flow.md`) |
| meas/ | measurement code used by the benches' scripts, with tests in `tests/` |
| layout/ | klayout.db scripts of the charge amplifier core and the output stage, the OTA and the devices they share, and the script of their pictures (`doc/layout.md`) |
| signoff/ | `canal.toml`, the locked limits `canal.limits.toml`, `charge_amp.toml` and `output_stage.toml` for the drawn blocks, and `pending` |
| doc/ | datasheet (`datasheet.md`, generated from `datasheet.in.md`), design review, notes on the model, the flow and the layout, figures at the crossings (`crossings.md`, generated), high-pass leakage estimate, and notes on each design failure met (`doc/failures/`) |

## Running

`signoff` is a tool this project needs: it runs the benches at every corner and judges every row of the
specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything failing is on the pending list.

- Whole macro at typical, printing its figures: `make typical` (one whole-macro run of 16.72 ms).
- Tests of the measurement code: `make test`.

- Each bench at the crossings of the specification's ranges that CI does not run (`benches/crossings.toml`):
  `make crossings`, or `make crossings BENCHES="trim startup"` for some of them. It writes `doc/crossings.md`.
- The layouts: `make layout` writes `build/gds/charge_amp.gds` and `build/gds/output_stage.gds`, and
  `make picture` redraws `doc/charge_amp-layout.png` and `doc/output_stage-layout.png`.
- The control logic through the stock OpenROAD flow: `make flow` (about 1.5 minutes on one core, in
  `build/flow/`). The routed layout is not committed.
- One bench of the model at one corner: `signoff sim signoff/canal.toml model --corner tt` (about 1
  minute: the block simulations and the model at real clocks). The model's step against the transistors is
  the step bench's: `signoff sim signoff/canal.toml step --corner tt` (about 14 minutes, three whole-macro
  runs side by side, of which the run without a step is the longest).
- The datasheet: after `make signoff` (or with `SIGNOFF_RUNS=` naming another run's `build/signoff`),
  `make datasheet RUN="words naming the run"` redraws the plots and writes `doc/datasheet.md`. The plots need
  matplotlib (`requirements-doc.txt`), which CI does not install because it makes no plots.
- The whole sign-off: `make signoff`, or `.ci/run`, which installs what it uses, runs the tests, builds the
  logic's XSPICE gates and the layout, runs `signoff run` on each configuration and prints `signoff/pending`.

`make typical` and `make test` set themselves up on a fresh machine. They make a virtual environment in `build/venv` with the
packages of `requirements.txt` (numpy and pytest, from PyPI) and put it first on the benches' path, and
`make typical` also builds the logic's XSPICE gates and the layouts. Beyond those packages they need
python3 with its venv module, and the tools that CI checks for (ngspice, Icarus Verilog, Yosys for the
logic's gates, signoff, and klayout's Python in `$PYTHON_EXE` for the layouts). Both were run in clean clones of 236cd51 with an empty
HOME and, first on the path, a python3 venv without numpy or pytest. `make test` set itself up and passed (212
tests, 12 s). `make typical` set itself up, built the logic's gates and the layouts, and ran the chain at
typical in 17.6 minutes on an idle machine: gain 2.331 nA/fF, rest 1.147 uA, supply 9.187 uA, ready at 1.85 ms,
wake_glitch 0.368 nA, all four rows met.

## Run time

The CI run of d39b6f8 took 89.1 minutes on 8 cores of this machine: 85 minutes for the spec check of
`canal`, 3.2 minutes for its four faults, and about a minute for the tests, the builds and the other two
configurations. The locked rows list the chain and the step bench first, so their runs started together at
the beginning of the check, beside the 33 calibration runs. The six step runs ended after 30 to 34 minutes,
the three runs without a step after 62 to 65, and the chain run, the longest single run, after 76 minutes,
with the last calibration runs. During its first 40 minutes some runs of `make crossings` shared the
machine at the lowest priority (nice 19).

The same benches took 35.6 minutes in the CI run of f946179 (calibration first, then the chain and the step
runs) and 50.1 minutes in that of 8619694, with the same spec table. The machine's speed varies about
threefold between days: right after the run of 8619694 the first 1.5 ms of the step deck at tt took 143 s,
against 86 s earlier the same evening, for the same 50 881 Newton iterations. The 40 minutes therefore hold
on this machine only on its faster days.

Against the 110.2 minutes of the CI run of 1e3bb2b (`doc/failures/ci-run-time.md`), the step runs do most of
the saving. The control logic is simulated as ngspice's own XSPICE gates, synthesised from `rtl/control.sv` by
Yosys, which can abandon a rejected time step where d_cosim could not. With them the step bench's two step runs
take ngspice's usual trtol of 7 in place of the 1 that it keeps for XSPICE decks, about a third of the time
points, and read their held gain within 0.2 % of trtol 1. The run without a step keeps trtol 1, because iout's
ripple needs every edge resolved, and so do the chain and calibration decks, because a coarser step there
changed a comparator decision of the SAR. The machine also ran faster that evening than in the run of 1e3bb2b:
the first 1.5 ms of 1e3bb2b's step deck took 102 s alone (53 786 Newton iterations), against about 134 s
there, an estimate from that run's iteration counts and its 2.5 ms per iteration.
